// ----------------------------------------------------------------------
// dycml_xor2_hv.v -- DyCML XOR2, functional model
// ----------------------------------------------------------------------
// Precharge while CLK is low: both outputs high. Evaluation while CLK is
// high: Y = A ^ B and Y_b its complement, for legal differential inputs
// (A_b = ~A, B_b = ~B).
`timescale 1ns / 1ps
`celldefine
module dycml_xor2_hv (A, A_b, B, B_b, CLK, Y, Y_b, VDD, VSS);
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  CLK;
    output Y;
    output Y_b;
    inout  VDD;
    inout  VSS;

    // evaluation
    wire   y_eval   = (A & B_b) | (A_b & B);
    wire   y_b_eval = (A & B) | (A_b & B_b);

    assign Y   = CLK ? y_eval   : 1'b1;
    assign Y_b = CLK ? y_b_eval : 1'b1;
endmodule
`endcelldefine
