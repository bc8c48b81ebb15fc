// ----------------------------------------------------------------------
// unknown_cell.v -- block netlist with a cell that has no LEF
// ----------------------------------------------------------------------
// nand_hv is no cell of the library; linking must fail.

module fulldiff_block (a, b, y);
    input  a, b;
    output y;
    wire   a_b;

    inv_hv  u0 (.A(a), .Y(a_b));
    nand_hv u1 (.A(a_b), .B(b), .Y(y));
endmodule
