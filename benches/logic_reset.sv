`timescale 1ns / 1ps

module logic_reset;

    localparam time PERIOD = 1000;
    localparam time COMPARATOR_DELAY = 150;
    localparam time READY_RISE = 20_370;
    localparam time FIRST_PULSE = 25_500;
    localparam time LENGTH = 60_000;
    localparam int  OUTPUTS = 23;

    logic clk = 1'b0;
    logic ready = 1'b0;
    logic start_pulsed = 1'b0;
    logic start_held = 1'b1;
    logic [9:0] input_code = 10'h2A5;

    always #(PERIOD / 2) clk = ~clk;

    // ready rises between clock edges, as the front end gives it
    initial #(READY_RISE) ready = 1'b1;

    // one start pulse on a falling edge, and a start held high from power-up
    initial begin
        #(FIRST_PULSE) start_pulsed = 1'b1;
        #(PERIOD) start_pulsed = 1'b0;
    end

    // Both comparators power up unknown, as a latch does, and decide after each rising
    // cmp_clk with a stand-in for the array.
    logic       cmp_pulsed;
    logic       cmp_held;
    logic       track_pulsed, cmp_clk_pulsed, done_pulsed;
    logic       track_held, cmp_clk_held, done_held;
    logic [9:0] dac_pulsed, code_pulsed;
    logic [9:0] dac_held, code_held;

    always @(posedge cmp_clk_pulsed) cmp_pulsed <= #(COMPARATOR_DELAY) input_code >= dac_pulsed;
    always @(posedge cmp_clk_held)   cmp_held   <= #(COMPARATOR_DELAY) input_code >= dac_held;

    sar_logic pulsed (
        .clk(clk), .start(start_pulsed), .cmp(cmp_pulsed), .ready(ready),
        .track(track_pulsed), .cmp_clk(cmp_clk_pulsed), .dac(dac_pulsed),
        .code(code_pulsed), .done(done_pulsed)
    );

    sar_logic held (
        .clk(clk), .start(start_held), .cmp(cmp_held), .ready(ready),
        .track(track_held), .cmp_clk(cmp_clk_held), .dac(dac_held),
        .code(code_held), .done(done_held)
    );

    // output bits seen unknown from the first start edge on
    logic [OUTPUTS - 1:0] unknown_pulsed = '0;
    logic [OUTPUTS - 1:0] unknown_held = '0;
    bit   armed = 1'b0;
    int   results_pulsed = 0;
    int   results_held = 0;

    function automatic logic [OUTPUTS - 1:0] unknown_bits(logic [OUTPUTS - 1:0] outputs);
        logic [OUTPUTS - 1:0] found;
        for (int i = 0; i < OUTPUTS; i++)
            found[i] = $isunknown(outputs[i]);
        return found;
    endfunction

    initial begin
        wait (start_pulsed === 1'b1);
        @(posedge clk) #1 armed = 1'b1;
    end

    always @(track_pulsed, cmp_clk_pulsed, dac_pulsed, code_pulsed, done_pulsed,
             track_held, cmp_clk_held, dac_held, code_held, done_held, posedge clk, negedge clk)
        if (armed) begin
            unknown_pulsed |= unknown_bits({track_pulsed, cmp_clk_pulsed, dac_pulsed, code_pulsed, done_pulsed});
            unknown_held   |= unknown_bits({track_held, cmp_clk_held, dac_held, code_held, done_held});
        end

    always @(posedge done_pulsed) results_pulsed++;
    always @(posedge done_held) results_held++;

    initial begin
        #(LENGTH);
        $display("pulsed start: %0d unknown outputs, %0d results", $countones(unknown_pulsed), results_pulsed);
        $display("held start: %0d unknown outputs, %0d results", $countones(unknown_held), results_held);
        // a run without results has not exercised the outputs
        if (results_pulsed != 1 || results_held < 2)
            $fatal(1, "expected one result with the pulse and at least two with the held start");
        $display("unknown_outputs = %0d", $countones(unknown_pulsed) + $countones(unknown_held));
        $finish;
    end

endmodule
