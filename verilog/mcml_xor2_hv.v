// ----------------------------------------------------------------------
// mcml_xor2_hv.v -- MCML XOR2, functional model
// ----------------------------------------------------------------------
// Static current-mode XOR: Y = A ^ B and Y_b its complement, for legal
// differential inputs (A_b = ~A, B_b = ~B). VBN is the tail bias from
// bias_hbt and carries no logic.
`timescale 1ns / 1ps
`celldefine
module mcml_xor2_hv (A, A_b, B, B_b, VBN, Y, Y_b, VDD, VSS);
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  VBN;
    output Y;
    output Y_b;
    inout  VDD;
    inout  VSS;

    assign Y   = (A & B_b) | (A_b & B);
    assign Y_b = (A & B) | (A_b & B_b);
endmodule
`endcelldefine
