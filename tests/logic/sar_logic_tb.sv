`timescale 1ns / 1ps

module sar_logic_tb;

    localparam time PERIOD = 1000;
    localparam time COMPARATOR_DELAY = 150;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       ready = 1'b1;
    logic       track;
    logic       cmp_clk;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;

    logic [9:0] input_code = '0;
    logic [9:0] held_codes[4] = '{10'h000, 10'h155, 10'h2AA, 10'h0FF};

    int errors = 0;
    int unknowns = 0;
    int results = 0;
    bit armed = 1'b0;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // comparator stand-in: decides after cmp_clk rises and holds until the next decision
    always @(posedge cmp_clk) cmp <= #(COMPARATOR_DELAY) input_code >= dac;

    // reference sequence, edge k after the start edge E0 (-1 while idle)
    int         edge_index = -1;
    logic       start_before = 1'b0;
    logic       track_expected;
    logic       done_expected;
    logic [9:0] dac_expected;
    logic [9:0] code_expected = '0;

    function automatic logic [9:0] trial_word(int k, logic [9:0] value);
        int b;
        b = 11 - k;
        return (value & ~((10'd1 << (b + 1)) - 10'd1)) | (10'd1 << b);
    endfunction

    task automatic fail(string what, logic [9:0] seen, logic [9:0] expected);
        errors++;
        $display("error at %0t ns: %s is %b, expected %b", $time, what, seen, expected);
    endtask

    always @(posedge clk) begin
        logic start_edge;
        start_edge = start && !start_before;
        start_before = start;
        done_expected = 1'b0;

        if (edge_index == 11) begin
            code_expected = input_code;
            done_expected = 1'b1;
            edge_index = start ? 0 : -1;
        end else if (start_edge || (edge_index < 0 && start)) begin
            code_expected = '0;
            edge_index = 0;
        end else if (edge_index >= 0) begin
            edge_index++;
        end

        track_expected = edge_index <= 1;
        dac_expected = (edge_index >= 2 && edge_index <= 11) ? trial_word(edge_index, input_code) : '0;

        #1;
        if (start_edge)
            armed = 1'b1;
        if (armed) begin
            if (track !== track_expected) fail("track", track, track_expected);
            if (dac !== dac_expected)     fail("dac", dac, dac_expected);
            if (done !== done_expected)   fail("done", done, done_expected);
            if (code !== code_expected)   fail("code", code, code_expected);
            if (cmp_clk !== 1'b0)         fail("cmp_clk", cmp_clk, 0);
            if (done === 1'b1 && code === input_code)
                results++;
        end
    end

    always @(negedge clk) begin
        #1;
        if (armed && cmp_clk !== (edge_index >= 2 && edge_index <= 11))
            fail("cmp_clk", cmp_clk, edge_index >= 2 && edge_index <= 11);
    end

    // glitch check: cmp_clk may only move together with clk
    always @(cmp_clk)
        if (armed && $time % (PERIOD / 2) != 0) fail("cmp_clk edge off clk", cmp_clk, clk);

    // unknown outputs after the first start edge
    always @(track, cmp_clk, dac, code, done, posedge clk, negedge clk)
        if (armed && $isunknown({track, cmp_clk, dac, code, done})) begin
            unknowns++;
            $display("unknown output at %0t ns", $time);
        end

    // a missing done must not hang the run
    initial begin
        #(PERIOD * 400);
        $display("error at %0t ns: sequence timed out", $time);
        $display("sar_logic_tb FAIL");
        $finish;
    end

    task automatic wait_falling(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start(int length);
        @(negedge clk) start = 1'b1;
        wait_falling(length);
        start = 1'b0;
    endtask

    task automatic expect_result(logic [9:0] value, int expected_results);
        if (results != expected_results) begin
            errors++;
            $display("error at %0t ns: %0d results, expected %0d (last code %h)",
                     $time, results, expected_results, value);
        end
    endtask

    initial begin
        wait_falling(3);

        // pulsed start, then bit 0 of alternating codes
        input_code = 10'h155;
        pulse_start(1);
        wait_falling(13);
        expect_result(10'h155, 1);

        input_code = 10'h2AA;
        pulse_start(1);
        wait_falling(13);
        expect_result(10'h2AA, 2);

        // held start: one result every 12 clocks, input changed after each done
        input_code = 10'h3FF;
        @(negedge clk) start = 1'b1;
        foreach (held_codes[i]) begin
            @(posedge done);
            @(negedge clk) input_code = held_codes[i];
        end
        @(posedge done);
        @(negedge clk) start = 1'b0;
        wait_falling(13);
        expect_result(held_codes[3], 8);

        // start edge at E7 restarts the conversion and clears the code
        input_code = 10'h1C3;
        pulse_start(1);
        wait_falling(5);
        pulse_start(1);
        input_code = 10'h23C;
        wait_falling(12);
        expect_result(10'h23C, 9);

        // start edge at E2, before the first trial
        input_code = 10'h001;
        pulse_start(1);
        pulse_start(1);
        input_code = 10'h200;
        wait_falling(12);
        expect_result(10'h200, 10);

        // start edge at E12 stores the result and begins the next conversion
        input_code = 10'h0F0;
        pulse_start(1);
        wait_falling(10);
        pulse_start(1);
        input_code = 10'h30F;
        wait_falling(12);
        expect_result(10'h30F, 12);

        $display("sar_logic_tb: results = %0d, errors = %0d, unknown_outputs = %0d",
                 results, errors, unknowns);
        if (errors == 0 && unknowns == 0 && results == 12)
            $display("sar_logic_tb PASS");
        else
            $display("sar_logic_tb FAIL");
        $finish;
    end

endmodule
