// Gain-code decoder
`timescale 1ns / 1ps

module gain_decoder (
    input  wire [2:0] code,
    output wire [6:0] sel
);

    // map code 7 onto the 18 dB select
    assign sel = (code == 3'd7) ? 7'b1000000 : 7'b0000001 << code;

endmodule
