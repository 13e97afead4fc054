`timescale 1ns / 1ps

// d_cosim maps its pins onto one vector each way, first pin to the msb,
// because vlnggen and ivlng do not keep the order of separate ports
module sar_logic_cosim (
    input  logic [2:0]  pins_in,
    output logic [22:0] pins_out
);

    sar_logic logic_core (
        .clk    (pins_in[2]),
        .start  (pins_in[1]),
        .cmp    (pins_in[0]),
        .track  (pins_out[22]),
        .cmp_clk(pins_out[21]),
        .dac    (pins_out[20:11]),
        .code   (pins_out[10:1]),
        .done   (pins_out[0])
    );

endmodule
