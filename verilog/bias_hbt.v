// ----------------------------------------------------------------------
// bias_hbt.v -- bias cell, port model
// ----------------------------------------------------------------------
// Analog bias: VBN for nMOS tails, VBQ for npn13G2 tails. No logic; the
// outputs are left undriven (z) in the digital view.
`timescale 1ns / 1ps
`celldefine
module bias_hbt (VBN, VBQ, VDD, VSS);
    output VBN;
    output VBQ;
    inout  VDD;
    inout  VSS;
endmodule
`endcelldefine
