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

The cell is a block (LEF CLASS BLOCK) of two rows and 22 sites, 31.68 by
10.08, with the row template's rails and tap segments on every row
boundary (`tpl::block_rails`) and ThickGateOx over the whole cell, 0.435
past each outer rail, as `tpl::begin` sets it for blocks. The cell is
mirrored about its centre line, but for the Metal2 strap that joins the
VSS rails at x = 0.30. The lower row holds, from the left, the lower pair
device on n1, the load on Y_b, the tail (12 fingers), the load on Y and
the lower pair device on n2; each load has an NWell of its own, joined to
the VDD rail's strip, and its gate bar below it, from which its contact
runs down to VSS. The upper row holds the follower of B and its sink, the
upper quad in the order M4, M3, M5, M6, and the sink and follower of B_b.
M4 and M3 share their n1 column and M5 and M6 their n2 column, and each
follower's source is its sink's outer drain column: without these shared
diffusions the upper row does not fit in 22 sites. n1 and n2 rise from the
lower pair's drains on Metal3 to their bus in the upper row, which runs
between the Y_b bus and the Y bus, so the two outputs are parted by it; Y
and Y_b rise at opposite ends of the cell. A Metal1 comb under each sink
joins its drain columns, and a short Metal2 line drops to the lower
pair's gate. `VBN` runs on the Metal3 track at y = 1.68 to the tail's
outer contacts and up to the sinks' gates.

The extracted wiring capacitance of the speed-setting nets (`signoff
extract signoff/fulldiff.toml mcml_xor2_hv`, commit f7e5709) is given in
the table.

| Net | Wiring capacitance |
|---|---|
| Y, Y_b | 4.30 fF, 3.95 fF |
| between Y and Y_b | 0.10 fF |
| n1, n2 | 5.42 fF, 5.46 fF |
| bs, bs_b | 4.41 fF, 4.33 fF |
| A, A_b | 4.18 fF, 5.50 fF |

A_b carries 1.3 fF more than A, from the Metal1 link between the gate
bars of M4 and M6.

## 4. Sizing

The sizes come from schematic probes with the kit's models and
`bias_hbt` in the loop, at 30 fF (one-off ngspice runs, not kept), and
were checked on the extracted cell. Three rows bind: the delay at the
slow corner, the droop at the slow corner with weak inputs, and the swing
with weak inputs at the typical corner.

- The path through B is about twice as slow as the path through A (table
  of section 5). When B moves, the tail current moves from n1 to n2, and
  the n node that takes it must first fall by the overdrive of its upper
  device, charging its source capacitance with the tail current, before
  its output can move; an A edge only steers a current that already
  flows. The followers add about 100 ps at the slow corner.
- The delay is close to R_load x C at each corner, and the pMOS loads are
  about 1.7 times as resistive at the slow corner (ss, 3.0 V, 125 C) as at
  the typical one. In an early probe a tail of about 90 uA with loads of
  0.8 um gave 684 ps at the slow corner; the cell's tail of 143 uA
  (typical) with 1.4 um loads gave 480 ps on the schematic and 518 ps
  extracted, and gives 520 ps extracted on the tail of 138 uA that the
  current-summing `bias_hbt` sets (115 uA at the slow corner).
- The tail must stay in saturation at the slow corner (the plan's rule
  for the lower pair's shift). A first tail of 6 um by 1 um, mirrored from
  a 1 um by 1 um diode, sat at 0.47 V there with full inputs against its
  saturation voltage of 0.51 V, and lost a tenth of its current; the tail,
  the sinks and the diode of `bias_hbt` now have four times that W/L (2 um
  fingers), so the saturation voltage is 0.30 V. On the extracted cells at
  the slow corner the tail sits at 0.459 V and 0.454 V with the input low
  at 85 % and 70 % of VDD, and at 0.379 V and 0.357 V with the high at
  95 % of VDD as well (one-off operating points, PSP's `vdss` for the
  saturation voltage, commit 189cf6b). With its current whole at the slow
  corner the tail gives more swing there, so the loads went from 1.25 um
  to 1.4 um to keep the droop under its row.
- Weak inputs (high at 95 % of VDD) leave 0.30 V of differential at the
  slow corner, and about 0.24 V at the lower pair after the followers,
  whose gain is under 1 (body effect). The off branch then carries about a
  fifth of the on branch's current, and its output droops. Pairs of 8 um
  gave 4.8 % of droop at the slow corner with weak inputs in the probes,
  10 um pairs 3.7 %; wider pairs slow the B path (more capacitance on n1
  and n2).
- The followers' sinks carry about 50 uA each: sinks of half that width
  added 40 ps to 80 ps to the B path at the slow corner in the probes, as
  their current slews the lower pair's gates.

The energy per 2.5 ns is VDD times the static current and does not depend
on the load: the cell draws 235 uA (the tail and both sinks), the bias
cell 93 uA (`doc/measurements.md`, section 4.3).

## 5. Figures

The figures below were printed by signoff on the netlists that `signoff
extract` writes for `mcml_xor2_hv` and `bias_hbt`, at both corners of the
specification (`signoff run signoff/fulldiff.toml`, commit afa057c; the
same runs as `signoff sim signoff/fulldiff.toml mcml_xor2`). Swing and
droop are in % of VDD, the worst of the eight steps; delay in ps, the
worst edge. Weak inputs have their high at 95 % of VDD.

| Corner | Load | Inputs | Least swing | Droop | Delay |
|---|---|---|---|---|---|
| typical | 5 fF | full | 19.33 | 0.06 | 237 |
| typical | 5 fF | weak | 17.23 | 1.28 | 236 |
| typical | 30 fF | full | 19.33 | 0.06 | 322 |
| typical | 30 fF | weak | 17.22 | 1.28 | 328 |
| slow | 5 fF | full | 29.12 | 1.10 | 362 |
| slow | 5 fF | weak | 21.83 | 4.62 | 354 |
| slow | 30 fF | full | 28.67 | 1.13 | 520 |
| slow | 30 fF | weak | 21.73 | 4.63 | 509 |

The limits are those of the locked specification: least swing at least
15, droop at most 5, delay at most 600 at 30 fF. The next table gives the
delay of each edge at 30 fF with full inputs; the A edges and the B edges
each agree within 2 % across the senses of Y.

| Corner | A edges (4) | B edges (4) |
|---|---|---|
| typical | 140 to 141 | 318 to 322 |
| slow | 251 to 256 | 513 to 520 |

The table gives the printed figures, which gate nothing.

| Figure | Typical | Slow |
|---|---|---|
| Largest swing, 5 fF, input low at 85 % of VDD | 19.37 % | 29.23 % |
| Largest swing, 5 fF, input low at 70 % of VDD | 19.43 % | 31.55 % |
| Least swing at 30 fF against the 20 % target | 19.33 % (missed) | 28.67 % |
| Delay at 10 fF, full inputs, A edges / B edges | 77 ps / 255 ps | 140 ps / 396 ps |
| Energy per 2.5 ns at 10 fF, cell and bias | 2704 fJ | 1994 fJ |
| of which the bias cell's | 768 fJ | 579 fJ |
| Standard deviation of the least swing, 20 mismatch samples, 30 fF, weak inputs | 0.45 % | |
| Area (signoff's figure, ThickGateOx included) | 346.9 um2 | |
| Area of the LEF's size | 319.3 um2 | |

The 20 % target at 30 fF, printed only, is missed at the typical corner
by 0.67 % of VDD: the current-summing `bias_hbt` gives the tail 137.8 uA
there, 4 % less than the 143.8 uA of its first form, and 114.7 uA at the
slow corner, where the droop with weak inputs binds.

The energy and the swing were compared with a hand calculation once
(`doc/measurements.md`, section 4.3). A `bias_hbt` may serve several
MCML cells on `VBN`, which drives gates only; its share is the whole bias
cell's here.

## 6. Sign-off

signoff's drc, lvs, pex, lef, original and logic checks pass for the cell,
and its rows `mcml_xor2_swing`, `mcml_xor2_droop` and `mcml_xor2_delay`
hold at both corners with full and weak inputs: at their worst a least
swing of 17.22 % (typical, weak inputs), a droop of 4.63 % (slow, weak
inputs) and a delay of 520 ps (slow, full inputs) against 15 %, 5 % and
600 ps (`signoff run signoff/fulldiff.toml`, commit afa057c). The logic
check runs
with `bias_hbt` as the fixture that drives `VBN` (`signoff/fulldiff.toml`),
so the bias that is signed off with the cell is the one that the
comparison uses. The cell has no Liberty: it is a block, and its rows
are judged by the bench.
