# mcml_xor2_hv

Datasheet of the MCML XOR2 of the `fulldiff_hv` library: a static
current-mode XOR/XNOR of thick-oxide devices at 3.3 V, biased by
`bias_hbt`, drawn as a block of two rows. Schematic
`xschem/mcml_xor2_hv.sch`, layout `layout/mcml_xor2_hv.tcl`, bench
`bench/mcml_xor2.sp`, Verilog `verilog/mcml_xor2_hv.v`. Lengths are in um.

## 1. Design

The cell is the two-level MOS current-mode XOR: a static tail current,
set by `VBN` from `bias_hbt`, is steered by the lower pair (B) into one
of two nodes, n1 or n2, and from there by one pair of the upper quad (A)
into Y or Y_b. The output that takes the current falls by the current
times its load; the other stays near VDD. Y = A xor B, and Y_b is its
complement. The loads are sg13_hv_pmos with their gates on VSS, in triode.
The inputs arrive at the library's levels, near VDD, so the lower pair is
driven through source followers that shift B and B_b down by one VGS; the
tail then keeps its headroom at the slow corner with the low input at
85 % or 70 % of VDD. The followers' sinks take their bias from `VBN` too.

The table lists the devices, as in the schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain, gate, source |
|---|---|---|---|---|---|
| M1, M2 | sg13_hv_pmos | 1.25 | 0.5 | 1 | loads: Y, Y_b; VSS; VDD |
| M3, M6 | sg13_hv_nmos | 10.0 | 0.6 | 4 | upper quad: Y; A, A_b; n1, n2 |
| M4, M5 | sg13_hv_nmos | 10.0 | 0.6 | 4 | upper quad: Y_b; A_b, A; n1, n2 |
| M7, M8 | sg13_hv_nmos | 10.0 | 0.6 | 4 | lower pair: n1, n2; bs, bs_b; tail |
| M9 | sg13_hv_nmos | 6.0 | 1.0 | 6 | tail: tail; VBN; VSS |
| M10, M11 | sg13_hv_nmos | 2.0 | 0.6 | 1 | followers: VDD; B, B_b; bs, bs_b |
| M12, M13 | sg13_hv_nmos | 2.0 | 1.0 | 2 | follower sinks: bs, bs_b; VBN; VSS |

Every device has at least the length that the kit's process specification
rates for 3.3 V (sections 2.4 and 2.5); the tail and the sinks are 1.0 um
long, like the diode of `bias_hbt` that they mirror. With that diode at
1 um by 1 um, the tail is a mirror of 6 and each sink one of 2.

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Use |
|---|---|---|---|
| `A`, `A_b` | input | Metal1 | upper-quad input pair |
| `B`, `B_b` | input | Metal1 | follower inputs, lower pair |
| `VBN` | input | Metal3, track at y = 1.68 | tail bias from `bias_hbt` |
| `Y`, `Y_b` | output | Metal2 | outputs |
| `VDD` | inout | Metal1 rail at y = 5.04 | supply |
| `VSS` | inout | Metal1 rails at y = 0 and 10.08 | ground, joined inside by a Metal2 strap |

Inputs are legal when each pair is complementary, at the library's levels:
high at VDD (or at least 95 % of VDD), low 15 % of VDD below VDD. The
inputs are MOS gates and draw no DC current. `VBN` is an analog bias: it
must come from `bias_hbt`, whose diode the tail and sinks mirror.

## 3. Layout

The cell is a block (LEF CLASS BLOCK) of two rows and 18 sites, 25.92 by
10.08, with the row template's rails and tap segments on every row
boundary (`tpl::block_rails`) and ThickGateOx over the whole cell, 0.435
past each outer rail as in `dycml_xor2_hv`. The cell is mirrored about its
centre line. The lower row holds, from the left, the sink on bs, the lower
pair device on n1, the tail with the two pMOS loads above it in an NWell
joined to the VDD rail's strip, the lower pair device on n2 and the sink on
bs_b. The upper row holds the follower of B, the upper quad in the order
M4, M3, M5, M6, and the follower of B_b. n1 and n2 rise from the lower
pair's drains on Metal3 to their bus in the upper row, which runs between
the Y_b bus and the Y bus, so the two outputs are parted by it; the quad's
order makes the two output buses equally long. bs and bs_b are each one
straight Metal2 line from the sink's drain over the lower pair's gate
contact to the follower's source. The loads' Activ starts at y = 2.55
rather than the template's 2.40: at 2.40 their poly would come within
0.07 of the tail's gate bar, where Gat.b asks 0.18.

The extracted wiring capacitance of the speed-setting nets (`signoff
extract signoff/fulldiff.toml mcml_xor2_hv`, commit 19fc46f) is given in
the table.

| Net | Wiring capacitance |
|---|---|
| Y, Y_b | 4.18 fF, 4.07 fF |
| between Y and Y_b | 0.22 fF |
| n1, n2 | 5.00 fF, 4.95 fF |
| bs, bs_b | 3.31 fF, 3.29 fF |
| A, A_b | 4.29 fF, 5.74 fF |

A_b carries 1.45 fF more than A, from the Metal1 link between the gate
bars of M4 and M6, 1.06 fF of it to VDD.
