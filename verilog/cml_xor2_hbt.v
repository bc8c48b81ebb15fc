// ----------------------------------------------------------------------
// cml_xor2_hbt.v -- npn13G2 Gilbert XOR2, functional model
// ----------------------------------------------------------------------
// Static current-mode XOR: Y = A ^ B and Y_b its complement, for legal
// differential inputs (A_b = ~A, B_b = ~B). VBQ is the tail bias from
// bias_hbt and carries no logic.
`timescale 1ns / 1ps
`celldefine
module cml_xor2_hbt (A, A_b, B, B_b, VBQ, Y, Y_b, VDD, VSS);
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  VBQ;
    output Y;
    output Y_b;
    inout  VDD;
    inout  VSS;

    assign Y   = (A & B_b) | (A_b & B);
    assign Y_b = (A & B) | (A_b & B_b);
endmodule
`endcelldefine
