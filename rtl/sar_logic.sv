`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       start,
    input  logic       cmp,
    input  logic       ready,
    output logic       track,
    output logic       cmp_clk,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       done
);

    // counter states: 0 idle, 1..2 sampling, 3..12 trial of bit 12 - state
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] SAMPLE      = 4'd1;
    localparam logic [3:0] LAST_SAMPLE = 4'd2;
    localparam logic [3:0] LAST_BIT    = 4'd12;

    logic [3:0] state;
    logic [3:0] state_next;
    logic [3:0] bit_index;
    logic       ready_meta;
    logic       ready_sync;
    logic       start_last;
    logic       start_edge;
    logic       launch;
    logic       trial;
    logic       store;
    logic       clk_inverted;
    logic       converting;

    // ready synchroniser
    // ready comes from the front end's start-up, which knows nothing of clk
    always_ff @(posedge clk) begin
        ready_meta <= ready;
        ready_sync <= ready_meta;
    end

    // A high start in idle begins a conversion as an edge does, because a start held
    // through power-up or a supply dip gives no edge and would stall the sequence.
    assign start_edge = start & ~start_last;
    assign store      = ready_sync & (state == LAST_BIT);
    assign launch     = ready_sync & (start_edge | (start & (state == IDLE | store)));
    assign trial      = state > LAST_SAMPLE && state < LAST_BIT;
    assign bit_index  = LAST_BIT - state;

    // sequence counter
    always_comb begin
        if (launch)
            state_next = SAMPLE;
        else if (!ready_sync || state == IDLE || store || state > LAST_BIT)
            state_next = IDLE;
        else
            state_next = state + 4'd1;
    end

    always_ff @(posedge clk) begin
        start_last <= start;
        state      <= state_next;
        track      <= state_next <= LAST_SAMPLE;
    end

    // successive approximation register
    always_ff @(posedge clk) begin
        if (!ready_sync || launch || store)
            dac <= '0;
        else if (state == LAST_SAMPLE)
            dac <= 10'b10_0000_0000;
        else if (trial)
            for (int i = 0; i < 10; i++) begin
                if (i == bit_index)
                    dac[i] <= cmp;
                else if (i + 1 == bit_index)
                    dac[i] <= 1'b1;
            end
    end

    // result and done
    // The macro has no reset, so the first start edge may find the counter
    // unknown. Keep this as if/else, which leaves code and done known then.
    always_ff @(posedge clk) begin
        if (store) begin
            code <= {dac[9:1], cmp};
            done <= 1'b1;
        end else begin
            if (launch)
                code <= '0;
            done <= 1'b0;
        end
    end

    // comparator clock gate
    // The kit cell latches the enable while clk is high and passes the low
    // half of clk, so cmp_clk rises on each falling edge from E2.5 to E11.5.
    assign clk_inverted = ~clk;
    assign converting   = ~track;

    sg13g2_lgcp_1 comparator_clock_gate (
        .GCLK(cmp_clk),
        .CLK (clk_inverted),
        .GATE(converting)
    );

endmodule
