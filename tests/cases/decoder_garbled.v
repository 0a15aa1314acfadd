// Gain-code decoder with a broken assignment, a deliberate test input
`timescale 1ns / 1ps

module gain_decoder (
    input  wire [2:0] code,
    output wire [6:0] sel
);

    assign sel = (code == 3'd7) ? 7'b1000000 : ;

endmodule
