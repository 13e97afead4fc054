`timescale 1ns / 1ps

// d_cosim maps its pins onto one vector each way, first pin to the msb,
// because vlnggen and ivlng do not keep the order of separate ports
module sar_logic_cosim (
    input  logic [3:0]  pins_in,
    output logic [22:0] pins_out
);

    sar_logic logic_core (
        .clk    (pins_in[3]),
        .start  (pins_in[2]),
        .cmp    (pins_in[1]),
        .ready  (pins_in[0]),
        .track  (pins_out[22]),
        .cmp_clk(pins_out[21]),
        .dac    (pins_out[20:11]),
        .code   (pins_out[10:1]),
        .done   (pins_out[0])
    );

    // The analog benches start the logic idle, with the sampler tracking and ready taken,
    // as it sits between conversions. From unknown flip-flops the first start edge would
    // connect the array to V_PTAT only at E0, and its charge would still move V_PTAT at E2.
    initial begin
        force logic_core.ready_meta = 1'b1;
        force logic_core.ready_sync = 1'b1;
        force logic_core.state      = 4'd0;
        force logic_core.start_last = 1'b0;
        force logic_core.track      = 1'b1;
        force logic_core.dac        = '0;
        force logic_core.code       = '0;
        force logic_core.done       = 1'b0;
        #1;
        release logic_core.ready_meta;
        release logic_core.ready_sync;
        release logic_core.state;
        release logic_core.start_last;
        release logic_core.track;
        release logic_core.dac;
        release logic_core.code;
        release logic_core.done;
    end

endmodule
