`timescale 1ns / 1ps

module agreement_tb;

    localparam time PERIOD = 1000;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic [4:0] trim;
    logic [9:0] code;
    logic       done;
    real        celsius;
    real        vdd;
    real        vref = 0.9;

    khutor_thermo_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        int word;
        if (!$value$plusargs("celsius=%g", celsius) || !$value$plusargs("vdd=%g", vdd) || !$value$plusargs("word=%d", word))
            $fatal(1, "give +celsius=C +vdd=V +word=N");
        trim = word;

        // start changes on the falling edge, after idle clocks that clear the logic's history
        repeat (3) @(posedge clk);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        fork
            begin
                @(posedge done);
                @(negedge clk);
                $display("model_code = %0d", code);
            end
            begin
                #(20 * PERIOD);
                $fatal(1, "no done within 20 clocks of the start edge");
            end
        join_any
        $finish;
    end

endmodule
