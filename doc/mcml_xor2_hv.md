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
| M1, M2 | sg13_hv_pmos | 1.4 | 0.5 | 1 | loads: Y, Y_b; VSS; VDD |
| M3, M6 | sg13_hv_nmos | 10.0 | 0.6 | 4 | upper quad: Y; A, A_b; n1, n2 |
| M4, M5 | sg13_hv_nmos | 10.0 | 0.6 | 4 | upper quad: Y_b; A_b, A; n1, n2 |
| M7, M8 | sg13_hv_nmos | 10.0 | 0.6 | 4 | lower pair: n1, n2; bs, bs_b; tail |
| M9 | sg13_hv_nmos | 24.0 | 1.0 | 12 | tail: tail; VBN; VSS |
| M10, M11 | sg13_hv_nmos | 2.0 | 0.6 | 1 | followers: VDD; B, B_b; bs, bs_b |
| M12, M13 | sg13_hv_nmos | 8.0 | 1.0 | 4 | follower sinks: bs, bs_b; VBN; VSS |

Every device has at least the length that the kit's process specification
rates for 3.3 V (sections 2.4 and 2.5); the tail and the sinks are 1.0 um
long in fingers of 2.0 um, like the diode of `bias_hbt` that they mirror
(4 um in two fingers), so the tail is a mirror of 6 and each sink one of
2. Their W/L of 2 a finger keeps the tail in saturation at the slow corner
(section 4).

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

## 4. Sizing

The sizes come from schematic probes with the kit's models and
`bias_hbt` in the loop, at 30 fF (one-off ngspice runs, not kept). Two
rows bind: the delay at the slow corner and the droop at the slow corner
with weak inputs; the swing with weak inputs at the typical corner bounds
both from below.

- The path through B is about twice as slow as the path through A (table
  of section 5). When B moves, the tail current moves from n1 to n2, and
  the n node that takes it must first fall by the overdrive of its upper
  device, charging its source capacitance with the tail current, before
  its output can move; an A edge only steers a current that already
  flows. The followers add about 100 ps at the slow corner.
- The delay is close to R_load x C at each corner, and the pMOS loads are
  about 1.7 times as resistive at the slow corner (ss, 3.0 V, 125 C) as at
  the typical one, while the tail current falls by a quarter. In an early
  probe a tail of about 90 uA with loads of 0.8 um gave 684 ps at the slow
  corner;
  the cell's tail of 6 um (140 uA at the typical corner) with 1.25 um
  loads gives 501 ps on the schematic and 537 ps extracted.
- Weak inputs (high at 95 % of VDD) leave 0.30 V of differential at the
  slow corner, and 0.24 V at the lower pair after the followers, whose
  gain is under 1 (body effect). The off branch then carries about a fifth
  of the on branch's current, and its output droops. Pairs of 8 um gave
  4.8 % of droop at the slow corner with weak inputs, 10 um pairs 3.7 %;
  wider pairs slow the B path (more capacitance on n1 and n2).
- The followers' sinks carry about 49 uA each: sinks of half that width
  (1 um) added 40 ps to 80 ps to the B path at the slow corner in the
  probes, as their current slews the lower pair's gates.

The energy per 2.5 ns is VDD times the static current and does not depend
on the load: the cell draws 238 uA (the tail and both sinks), the bias
cell 101 uA.

## 5. Figures

The figures below were printed by signoff on the netlists that `signoff
extract` writes for `mcml_xor2_hv` and `bias_hbt`, at both corners of the
specification (`signoff sim signoff/fulldiff.toml mcml_xor2`, commit
f2e2c98). Swing and droop are in % of VDD, the worst of the eight steps;
delay in ps, the worst edge. Weak inputs have their high at 95 % of VDD.

| Corner | Load | Inputs | Least swing | Droop | Delay |
|---|---|---|---|---|---|
| typical | 5 fF | full | 22.88 | 0.07 | 234 |
| typical | 5 fF | weak | 19.96 | 1.48 | 235 |
| typical | 30 fF | full | 22.86 | 0.08 | 331 |
| typical | 30 fF | weak | 19.95 | 1.48 | 336 |
| slow | 5 fF | full | 28.58 | 0.76 | 368 |
| slow | 5 fF | weak | 21.21 | 3.62 | 361 |
| slow | 30 fF | full | 28.00 | 0.81 | 537 |
| slow | 30 fF | weak | 21.07 | 3.65 | 526 |

The limits are those of the locked specification: least swing at least
15, droop at most 5, delay at most 600 at 30 fF. The next table gives the
delay of each edge at 30 fF with full inputs; the A edges and the B edges
each agree within 2 % across the senses of Y.

| Corner | A edges (4) | B edges (4) |
|---|---|---|
| typical | 162 to 164 | 327 to 331 |
| slow | 276 to 281 | 530 to 537 |

The table gives the printed figures, which gate nothing.

| Figure | Typical | Slow |
|---|---|---|
| Largest swing, 5 fF, input low at 85 % of VDD | 22.88 % | 28.59 % |
| Largest swing, 5 fF, input low at 70 % of VDD | 22.97 % | 30.06 % |
| Least swing at 30 fF against the 20 % target | 22.86 % | 28.00 % |
| Delay at 10 fF, full inputs, A edges / B edges | 88 ps / 254 ps | 154 ps / 404 ps |
| Energy per 2.5 ns at 10 fF, cell and bias | 2803 fJ | 1831 fJ |
| of which the bias cell's | 837 fJ | 567 fJ |
| Standard deviation of the least swing, 20 mismatch samples, 30 fF, weak inputs | 0.49 % | |
| Area (signoff's figure, ThickGateOx included) | 283.82 um2 | |
| Area of the LEF's size | 261.3 um2 | |

The energy and the swing were compared with a hand calculation once
(`doc/measurements.md`, section 4.3). A `bias_hbt` serves many cells; its
share is the whole bias cell's here.

## 6. Sign-off

signoff's drc, lvs, pex, lef, original and logic checks pass for the cell,
and its rows `mcml_xor2_swing`, `mcml_xor2_droop` and `mcml_xor2_delay`
hold at both corners with full and weak inputs. The logic check runs
with `bias_hbt` as the fixture that drives `VBN` (`signoff/fulldiff.toml`),
so the bias that is signed off with the cell is the one that the
comparison uses. The cell has no Liberty: it is a block, and its rows
are judged by the bench.
