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

    // specify: from lib/fulldiff_hv_typ_3p3V_25C.lib by 'make verilog' (tcl/specify.tcl), at
    // 0.1 ns input transition and 0.01 pF; do not edit to the end marker
    specify
        (A => Y) = (0.073, 0.061);
    endspecify
    // specify: end
endmodule
`endcelldefine
