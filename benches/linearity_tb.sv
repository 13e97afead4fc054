`timescale 1ns / 1ps

module linearity_tb;

    localparam real VREF = 0.9;
    localparam real LSB = VREF / 1024;
    // a transition is sought within 4 LSB of its ideal level first, to 1e-5 LSB
    localparam real WINDOW = 4 * LSB;
    localparam int HALVINGS = 20;

    logic       track = 1'b1;
    logic       cmp_clk = 1'b0;
    logic [9:0] dac = '0;
    real        vin = 0.0;
    real        vref = VREF;
    logic       cmp;

    sar_adc_model adc (.*);

    // sample, then one trial a bit from the MSB, as the SAR logic does
    task automatic convert(input real volts, output int code);
        vin = volts;
        dac = '0;
        track = 1'b1;
        #10 track = 1'b0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            dac[bit_index] = 1'b1;
            #10 cmp_clk = 1'b1;
            #10 cmp_clk = 1'b0;
            dac[bit_index] = cmp;
        end
        code = dac;
    endtask

    // the lowest input that converts to at least `code`
    task automatic transition(input int code, output real level);
        real low;
        real high;
        real middle;
        int  found;
        int  halvings;
        low = code * LSB - WINDOW;
        high = code * LSB + WINDOW;
        halvings = HALVINGS;

        // a transition outside the window is sought over the whole range
        convert(low, found);
        if (found >= code) begin
            low = -VREF / 16;
            halvings += 8;
        end
        convert(high, found);
        if (found < code) begin
            high = VREF * 17 / 16;
            halvings += 8;
        end

        for (int k = 0; k < halvings; k++) begin
            middle = (low + high) / 2;
            convert(middle, found);
            if (found >= code)
                high = middle;
            else
                low = middle;
        end
        level = high;
    endtask

    initial begin
        real level;
        for (int code = 1; code < 1024; code++) begin
            transition(code, level);
            $display("transition %0d %.12e", code, level);
        end
        $finish;
    end

endmodule
