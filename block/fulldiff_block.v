// ----------------------------------------------------------------------
// fulldiff_block.v -- routed block of the row cells, structural
// ----------------------------------------------------------------------
// Two inverter trees, one per input, 17 inv_hv each:
//   chain   c0 -> c1 -> c2                      fanout 1
//   spread  c2 -> f0 f1 f2 f3                   fanout 4
//   leaves  fK -> K+1 leaves, each an output    fanout 1 to 4
// and a converter: the current-mode pair d, d_b into diff2cmos_hv, whose
// CMOS output drives one inv_hv.
// Power is joined by the block script's grid, not in this netlist.
// A row cell that lands joins here; block/route.tcl takes it unchanged.

module fulldiff_block (a, b, d, d_b,
                       ya00, ya10, ya11, ya20, ya21, ya22, ya30, ya31, ya32, ya33,
                       yb00, yb10, yb11, yb20, yb21, yb22, yb30, yb31, yb32, yb33,
                       yd);
    input  a, b;
    input  d, d_b;
    output ya00, ya10, ya11, ya20, ya21, ya22, ya30, ya31, ya32, ya33;
    output yb00, yb10, yb11, yb20, yb21, yb22, yb30, yb31, yb32, yb33;
    output yd;

    wire   a_c0, a_c1, a_c2, a_f0, a_f1, a_f2, a_f3;
    wire   b_c0, b_c1, b_c2, b_f0, b_f1, b_f2, b_f3;
    wire   d_y;

    // ------------------------------------------------------------------
    // Tree a
    // ------------------------------------------------------------------
    // chain
    inv_hv ua_c0  (.A(a),    .Y(a_c0));
    inv_hv ua_c1  (.A(a_c0), .Y(a_c1));
    inv_hv ua_c2  (.A(a_c1), .Y(a_c2));
    // spread
    inv_hv ua_f0  (.A(a_c2), .Y(a_f0));
    inv_hv ua_f1  (.A(a_c2), .Y(a_f1));
    inv_hv ua_f2  (.A(a_c2), .Y(a_f2));
    inv_hv ua_f3  (.A(a_c2), .Y(a_f3));
    // leaves
    inv_hv ua_l00 (.A(a_f0), .Y(ya00));
    inv_hv ua_l10 (.A(a_f1), .Y(ya10));
    inv_hv ua_l11 (.A(a_f1), .Y(ya11));
    inv_hv ua_l20 (.A(a_f2), .Y(ya20));
    inv_hv ua_l21 (.A(a_f2), .Y(ya21));
    inv_hv ua_l22 (.A(a_f2), .Y(ya22));
    inv_hv ua_l30 (.A(a_f3), .Y(ya30));
    inv_hv ua_l31 (.A(a_f3), .Y(ya31));
    inv_hv ua_l32 (.A(a_f3), .Y(ya32));
    inv_hv ua_l33 (.A(a_f3), .Y(ya33));

    // ------------------------------------------------------------------
    // Tree b
    // ------------------------------------------------------------------
    // chain
    inv_hv ub_c0  (.A(b),    .Y(b_c0));
    inv_hv ub_c1  (.A(b_c0), .Y(b_c1));
    inv_hv ub_c2  (.A(b_c1), .Y(b_c2));
    // spread
    inv_hv ub_f0  (.A(b_c2), .Y(b_f0));
    inv_hv ub_f1  (.A(b_c2), .Y(b_f1));
    inv_hv ub_f2  (.A(b_c2), .Y(b_f2));
    inv_hv ub_f3  (.A(b_c2), .Y(b_f3));
    // leaves
    inv_hv ub_l00 (.A(b_f0), .Y(yb00));
    inv_hv ub_l10 (.A(b_f1), .Y(yb10));
    inv_hv ub_l11 (.A(b_f1), .Y(yb11));
    inv_hv ub_l20 (.A(b_f2), .Y(yb20));
    inv_hv ub_l21 (.A(b_f2), .Y(yb21));
    inv_hv ub_l22 (.A(b_f2), .Y(yb22));
    inv_hv ub_l30 (.A(b_f3), .Y(yb30));
    inv_hv ub_l31 (.A(b_f3), .Y(yb31));
    inv_hv ub_l32 (.A(b_f3), .Y(yb32));
    inv_hv ub_l33 (.A(b_f3), .Y(yb33));

    // ------------------------------------------------------------------
    // Converter
    // ------------------------------------------------------------------
    diff2cmos_hv ud_c (.A(d), .A_b(d_b), .Y(d_y));
    inv_hv       ud_l (.A(d_y), .Y(yd));
endmodule
