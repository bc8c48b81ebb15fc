// ----------------------------------------------------------------------
// inv_hv.v -- static thick-oxide inverter, functional model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module inv_hv (A, Y, VDD, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VSS;

    not (Y, A);
endmodule
`endcelldefine
