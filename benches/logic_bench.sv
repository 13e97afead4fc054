`timescale 1ns / 1ps

module logic_bench;

    localparam time PERIOD = 1000;
    localparam real VREF = 0.9;
    localparam real LSB = VREF / 1024.0;
    // distance of the inputs beside a transition, in LSB
    localparam real MARGIN = 0.2;
    localparam int  SHOWN = 30;

    logic       clk = 1'b0;
    logic       start = 1'b1;
    logic       ready = 1'b0;
    logic       cmp;
    logic       track;
    logic       cmp_clk;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;
    real        vin = 0.5 * LSB;
    real        vref = VREF;

    sar_logic dut (
        .clk(clk), .start(start), .cmp(cmp), .ready(ready), .track(track),
        .cmp_clk(cmp_clk), .dac(dac), .code(code), .done(done)
    );

    sar_adc_model adc (
        .track(track), .cmp_clk(cmp_clk), .dac(dac), .vin(vin), .vref(vref), .cmp(cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int conversions = 0;
    int results_seen = 0;
    int results_expected = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("error at %0t ns: %s", $time, message);
    endtask

    function automatic logic [9:0] ideal_code(real volts);
        real scaled;
        scaled = 1024.0 * volts / VREF;
        if (scaled <= 0.0)
            return 10'd0;
        if (scaled >= 1023.0)
            return 10'd1023;
        return 10'($rtoi(scaled));
    endfunction

    // trial word at edge k after the start edge: bits above bit 11 - k decided, that bit set
    function automatic logic [9:0] trial_word(int k, logic [9:0] value);
        int b;
        b = 11 - k;
        return (value & ~((10'd1 << (b + 1)) - 10'd1)) | (10'd1 << b);
    endfunction

    // expected sequence: edge k after the start edge E0, -1 in idle
    // ready acts through two flip-flops, so the sequence sees it two edges late
    int         edge_index = -1;
    logic       start_before = 1'b0;
    logic       ready_first = 1'b0;
    logic       ready_second = 1'b0;
    logic [9:0] result = '0;
    logic       done_expected = 1'b0;
    logic [9:0] code_expected = '0;
    bit         idle_armed = 1'b0;
    bit         armed = 1'b0;
    int         edges = 0;

    always @(posedge clk) begin
        logic start_edge;
        logic store;
        logic launch;

        start_edge = start && !start_before;
        store = ready_second && edge_index == 11;
        launch = ready_second && (start_edge || (start && (edge_index < 0 || store)));

        done_expected = store;
        if (store) begin
            code_expected = result;
            results_expected++;
        end else if (launch) begin
            code_expected = '0;
        end

        if (launch)
            edge_index = 0;
        else if (!ready_second || edge_index < 0 || store)
            edge_index = -1;
        else
            edge_index++;

        // the array holds the input from E2
        if (edge_index == 2)
            result = ideal_code(vin);

        start_before = start;
        ready_second = ready_first;
        ready_first = ready;
        edges++;

        #1;
        // with ready low from power-up the counter is idle from the third edge; the code
        // register is known from the first conversion's start
        if (edges >= 3)
            idle_armed = 1'b1;
        if (launch)
            armed = 1'b1;
        if (idle_armed) begin
            if (track !== (edge_index <= 1))
                fail($sformatf("track is %b at edge %0d", track, edge_index));
            if (dac !== ((edge_index >= 2 && edge_index <= 11) ? trial_word(edge_index, result) : 10'd0))
                fail($sformatf("dac is %b at edge %0d of a conversion to %0d", dac, edge_index, result));
            if (done !== done_expected)
                fail($sformatf("done is %b, expected %b", done, done_expected));
        end
        if (armed) begin
            if (code !== code_expected)
                fail($sformatf("code is %0d, expected %0d", code, code_expected));
            else if (store)
                conversions++;
        end
    end

    // the comparator clock runs from E2.5 to E11.5
    always @(negedge clk) begin
        #1;
        if (idle_armed && cmp_clk !== (edge_index >= 2 && edge_index <= 11))
            fail($sformatf("cmp_clk is %b at edge %0d", cmp_clk, edge_index));
    end

    always @(cmp_clk)
        if (idle_armed && $time % (PERIOD / 2) != 0)
            fail("cmp_clk moved off a clock edge");

    always @(posedge done)
        results_seen++;

    // inputs of the held-start sweep, one taken at each done
    real inputs[$];
    int  next_input = 0;
    bit  sweeping = 1'b0;

    always @(posedge done)
        if (sweeping && next_input < inputs.size()) begin
            #1 vin = inputs[next_input];
            next_input++;
        end

    task automatic clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    // ready moves a quarter period after a rising edge, asynchronous to clk
    task automatic set_ready(logic level);
        @(posedge clk);
        #(PERIOD / 4) ready = level;
    endtask

    // ready falls a quarter period after edge k of a conversion
    task automatic drop_ready_after(int k);
        int count;
        count = 0;
        do begin
            @(posedge clk);
            #2;
            count++;
        end while (edge_index != k && count < 40);
        if (edge_index != k)
            fail($sformatf("no conversion reached edge %0d", k));
        #(PERIOD / 4 - 2) ready = 1'b0;
    endtask

    task automatic pulse_start(int length);
        @(negedge clk) start = 1'b1;
        clocks(length);
        start = 1'b0;
    endtask

    // one pulsed conversion of an input
    task automatic convert(real volts);
        vin = volts;
        pulse_start(1);
        clocks(13);
    endtask

    // clocks from now to the next done
    task automatic wait_done();
        fork : waiting
            @(posedge done);
            clocks(40);
        join_any
        disable waiting;
    endtask

    initial begin
        // whole range, each code at its middle, then both sides of every 32-code transition
        for (int c = 0; c < 1024; c++)
            inputs.push_back((c + 0.5) * LSB);
        for (int m = 1; m < 32; m++) begin
            inputs.push_back((32 * m - MARGIN) * LSB);
            inputs.push_back((32 * m + MARGIN) * LSB);
        end
        inputs.push_back(0.0);
        inputs.push_back(1023.9 * LSB);

        // start held high from power-up while the front end is not ready: idle, no done
        clocks(8);

        // ready rises and conversions begin on their own, one every 12 clocks
        vin = inputs[0];
        next_input = 1;
        sweeping = 1'b1;
        set_ready(1'b1);
        wait (next_input == inputs.size());
        wait_done();
        wait_done();
        sweeping = 1'b0;

        // ready falls at E5 of a chained conversion: no done, idle while low
        vin = 0.40;
        drop_ready_after(4);
        clocks(30);

        // ready returns with start held: conversions resume on their own
        vin = 0.61;
        set_ready(1'b1);
        wait_done();
        wait_done();

        // ready falls between E9 and E10, the last moment that cuts the conversion
        vin = 0.23;
        drop_ready_after(9);
        clocks(20);
        set_ready(1'b1);
        wait_done();

        // ready falls between E10 and E11, too late to cut it: its done and no more
        vin = 0.77;
        drop_ready_after(10);
        clocks(20);

        // start pulses while ready is low begin nothing, nor does ready's return
        @(negedge clk) start = 1'b0;
        pulse_start(1);
        clocks(5);
        pulse_start(3);
        clocks(5);
        set_ready(1'b1);
        clocks(20);

        // pulsed starts, then bit 0 of alternating codes
        convert(341.5 * LSB);
        convert(682.5 * LSB);
        convert(0.3 * LSB);
        convert(1023.7 * LSB);

        // a start held two clocks gives one conversion
        vin = 500.5 * LSB;
        pulse_start(2);
        clocks(14);

        // start edge at E7 restarts the conversion and clears the code
        vin = 451.5 * LSB;
        pulse_start(1);
        clocks(5);
        vin = 572.5 * LSB;
        pulse_start(1);
        clocks(13);

        // start edge at E2, before the first trial
        vin = 1.5 * LSB;
        pulse_start(1);
        vin = 512.5 * LSB;
        pulse_start(1);
        clocks(13);

        // start edge at E12 stores the result and begins the next conversion
        vin = 240.5 * LSB;
        pulse_start(1);
        clocks(10);
        pulse_start(1);
        vin = 783.5 * LSB;
        clocks(13);

        if (results_seen != results_expected)
            fail($sformatf("%0d results, expected %0d", results_seen, results_expected));
        if (conversions < 1100)
            fail($sformatf("only %0d conversions were checked", conversions));
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    // a sequence that stalls must not hang the run
    initial begin
        #(PERIOD * 20_000);
        fail("the run timed out");
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
