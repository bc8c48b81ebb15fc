// ----------------------------------------------------------------------
// diff2cmos_hv.v -- current-mode to CMOS converter, functional model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module diff2cmos_hv (A, A_b, Y, VDD, VSS);
    input  A;
    input  A_b;
    output Y;
    inout  VDD;
    inout  VSS;

    // legal inputs are a pair, A_b = !A; equal inputs give x
    assign Y = (A ^ A_b) ? A : 1'bx;

    // specify: from lib/fulldiff_hv_typ_3p3V_25C.lib by 'make verilog' (tcl/specify.tcl), at
    // 0.1 ns input transition and 0.01 pF; do not edit to the end marker
    specify
        (A => Y) = (0.353, 0.379);
    endspecify
    // specify: end
endmodule
`endcelldefine
