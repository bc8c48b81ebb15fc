# dycml_xor2_hv

Datasheet of the DyCML XOR2 of the `fulldiff_hv` library: a dynamic
current-mode XOR/XNOR of thick-oxide devices at 3.3 V, drawn as a block of
two rows. Schematic `xschem/dycml_xor2_hv.sch`, layout
`layout/dycml_xor2_hv.tcl`, bench `bench/dycml_xor2.sp`. Lengths are in um.

## 1. Design

The cell is the DyCML gate of *Dynamic Current-Mode Digital Circuits*
(section 2.2) with the two-level symmetric differential pull-down of its
section 2.3.2. While CLK is low, two pMOS precharge Y and Y_b to VDD and a
small nMOS empties the MOS capacitor C1 on the virtual ground `vgnd`. When
CLK rises, the clocked foot joins the pull-down to `vgnd`: the branch that
the inputs select moves the charge of its output into C1, and the
cross-coupled pMOS latch holds the other output at VDD. After evaluation
Y = A xor B, and Y_b is its complement. The inverted clock for the
discharge device is made inside the cell.

The table lists the devices, as in the schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain, gate, source |
|---|---|---|---|---|---|
| M1, M2 | sg13_hv_pmos | 4.0 | 0.5 | 2 | precharge: Y, Y_b; CLK; VDD |
| M3, M4 | sg13_hv_pmos | 3.0 | 0.5 | 2 | latch: Y, Y_b; Y_b, Y; VDD |
| M5, M8 | sg13_hv_nmos | 8.0 | 0.6 | 4 | upper quad: Y; A, A_b; n1, n2 |
| M6, M7 | sg13_hv_nmos | 8.0 | 0.6 | 4 | upper quad: Y_b; A_b, A; n1, n2 |
| M9, M10 | sg13_hv_nmos | 8.0 | 0.6 | 4 | lower pair: n1, n2; B, B_b; tail |
| M11 | sg13_hv_nmos | 4.0 | 0.6 | 2 | foot: tail; CLK; vgnd |
| M12 | sg13_hv_nmos | 1.0 | 0.6 | 1 | discharge: vgnd; clk_b; VSS |
| M13 | sg13_hv_nmos | 3.5 | 2.0 | 2 | C1: gate on vgnd, drain, source and body on VSS |
| M14, M15 | sg13_hv_nmos, sg13_hv_pmos | 1.0, 2.0 | 0.6, 0.5 | 1 | clock inverter: clk_b; CLK |

Every device that carries current has the least length that the kit's
process specification rates for 3.3 V (sections 2.4 and 2.5); C1 is the
exempt MOS capacitor.

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Use |
|---|---|---|---|
| `A`, `A_b` | input | Metal1 | upper-quad input pair |
| `B`, `B_b` | input | Metal1 | lower-pair input pair |
| `CLK` | input | Metal3, track at y = 1.68 | clock: precharge low, evaluation high |
| `Y`, `Y_b` | output | Metal2 | outputs, both high during precharge |
| `VDD` | inout | Metal1 rail at y = 5.04 | supply |
| `VSS` | inout | Metal1 rails at y = 0 and 10.08 | ground, joined inside by a Metal2 strap |

Inputs are legal when each pair is complementary, at the library's levels:
high at VDD (or at least 95 % of VDD), low 15 % of VDD below VDD. Inputs
may change only while CLK is low.

The cell's rows (section 5) hold with CLK from one `inv_hv` (itself
driven by an `inv_hv`) and each input through at most 1 kohm, which
takes in `cml_xor2_hbt`'s 690 ohm loads. When CLK rises, the clocked
foot kicks each input through its source's resistance, by up to 0.09 V
through 690 ohm and 0.36 V through 4.6 kohm (typical corner, 30 fF, weak
inputs), and the output that must stay high droops further; a clock
from a gate, slower than the bench's 50 ps edge, adds to the droop.
Inputs through 4.6 kohm, about the resistance of `mcml_xor2_hv`'s loads
(0.64 V of swing at 138 uA at the typical corner), fail
`dycml_xor2_droop` at the weak levels at 30 fF at both corners, and at
5 fF at the slow one.

The table gives the rows' worst figures with CLK from `inv_hv`: droop
and least swing over 5 fF and 30 fF with full and weak inputs, delay at
30 fF, in % of VDD and ps. They come from one-off runs of the deck that
`signoff sim signoff/fulldiff.toml dycml_xor2` writes (commit e2d1f71),
with a resistor in series with each of the four ideal input sources and
the ideal 50 ps clock driving the first of two `inv_hv` in series, each
on a supply of its own. CLK then rises at the pin in 164 ps typical and
250 ps slow (10 % to 90 %).

| Each input through | Droop, typical | Droop, slow | Least swing, slow | Delay, slow |
|---|---|---|---|---|
| 0.001 ohm | 3.11 | 4.47 | 21.43 | 385 |
| 690 ohm | 3.79 | 4.75 | 21.21 | 397 |
| 1 kohm | 4.15 | 4.89 | 21.10 | 403 |
| 1.5 kohm | 4.74 | 5.13, fails | 20.92 | 413 |
| 2 kohm | 5.28, fails | 5.48, fails | 20.74 | 424 |
| 3 kohm | 6.15, fails | 6.70, fails | 20.41 | 442 |
| 4.6 kohm | 7.11, fails | 8.63, fails | 19.97 | 466 |

The worst droop is at 30 fF with weak inputs, except at the slow corner
from 2 kohm on, where it is at 5 fF; at 30 fF it reads 5.37 %, 5.79 %
and 6.31 % there. At the typical corner the least swing is 26.8 % or
more and the delay 408 ps or less. With the bench's ideal clock, inputs
through 4.6 kohm droop by 5.69 % typical and 4.75 % slow at 30 fF. With
CLK from `inv_hv` and inputs through 0.001 ohm, the delay at 10 fF with
full inputs is 184 ps typical and 341 ps slow, and the clock's energy
per evaluation, drawn from the second `inv_hv`'s supply, 373 fJ and
299 fJ (section 5 gives the same figures with the ideal clock).

## 3. Layout

The cell is a block (LEF CLASS BLOCK) of two rows and 19 sites, 27.36 by
10.08, with the row template's rails and tap segments on every row
boundary (`tpl::block_rails`). The lower row holds the lower pair, the
foot, C1, the discharge device and the clock inverter on the right and the
precharge pMOS on the left; the upper row holds the upper quad on the right
and the latch on the left, both pMOS groups in one NWell around the VDD
rail. Metal1 strips cover every source and drain, and Metal2 buses run
across them: tail, vgnd, n1 and n2 in the lower row, Y_b, n1 and n2, and Y
in the upper row. n1 and n2 rise between the rows on Metal3, so that their
bus lies between the Y_b and Y buses. C1's gate meets `vgnd` through one
poly contact.

ThickGateOx covers the cell whole, 0.435 past each outer rail: at 0.43,
as in the row cells, Magic wrote 5 nm steps of its own at two tap gaps of
the two-row block, which broke TGO.f.

## 4. Sizing

The pull-down is wide (8 um a device) because the inputs arrive at reduced
swing, and with the high input at 95 % of VDD both branches of each pair
conduct until the virtual ground rises (design review, finding R1). C1 and
the latch were sized against the droop at the slow corner with weak inputs
and 30 fF, which bounds C1 from above, and the swing at the same point,
which bounds it from below. A first layout with C1 of 4.5 um and the Y and
Y_b buses side by side (2.45 fF between them) drooped by 6.04 % there; with
C1 of 3.5 um and the buses parted (0.89 fF) the droop is 2.92 % and the
swing 20.3 %.

C1's charge against its voltage comes from `bench/c1_charge.sp`
(`make c1-charge`, commit ab7bc7b). The table gives it for the cell's C1
(gate on the node) and for the other orientation (gate at VDD, channel on
the node).

| Corner | VC1 | Q, gate on node | Q/VC1 | Q, gate at VDD | Q/VC1 |
|---|---|---|---|---|---|
| typical, 3.3 V, 25 C | 1.6 V | 37.4 fC | 23.4 fF | 62.4 fC | 39.0 fF |
| typical, 3.3 V, 25 C | 2.0 V | 50.2 fC | 25.1 fF | 76.6 fC | 38.3 fF |
| typical, 3.3 V, 25 C | 2.4 V | 63.2 fC | 26.3 fF | 84.2 fC | 35.1 fF |
| slow, 3.0 V, 125 C | 1.6 V | 36.8 fC | 23.0 fF | 60.0 fC | 37.5 fF |
| slow, 3.0 V, 125 C | 2.0 V | 49.1 fC | 24.6 fF | 71.3 fC | 35.7 fF |
| slow, 3.0 V, 125 C | 2.4 V | 61.5 fC | 25.6 fF | 73.4 fC | 30.6 fF |

The virtual ground ended at 1.98 V to 2.00 V at the typical corner with
10 fF loads (one-off run, `doc/measurements.md` section 4), so C1 is
about 25 fF there, larger than the load. A charge balance on the output
alone, 30 fF times 20 % of 3.0 V with the other output at the 5 % droop
limit, would ask a C1 of about 9 fF to 18 fF for VC1 from 2.4 V down to
1.6 V at the slow corner; the extracted cell swings 20 % to 25 % there
with 25 fF. Comparing the balance, with its inner-node and opposite-branch
terms, against the extracted swing is the C1 study of the fulldiff
architecture (section 7), which is not built yet (`plan:study:c1_sizing`
in `signoff/pending`).

## 5. Figures

The figures below were printed by signoff's spec check on the netlist that
`signoff extract` writes, at both corners of the specification
(`signoff sim signoff/fulldiff.toml dycml_xor2 --corner CORNER`, commit
ab7bc7b), with ideal input sources and an ideal 50 ps clock edge, as
`bench/dycml_xor2.sp` drives the cell; section 2 gives them with CLK
from `inv_hv` and resistive inputs. Swing and droop are in % of VDD,
delay in ps, the worst of the four input pairs. Weak inputs have their
high at 95 % of VDD.

| Corner | Load | Inputs | Least swing | Droop | Delay |
|---|---|---|---|---|---|
| typical | 5 fF | full | 40.9 | 0.11 | 152 |
| typical | 5 fF | weak | 41.7 | 0.14 | 257 |
| typical | 30 fF | full | 32.5 | 0.32 | 224 |
| typical | 30 fF | weak | 27.1 | 2.33 | 298 |
| slow | 5 fF | full | 41.0 | 0.55 | 294 |
| slow | 5 fF | weak | 40.4 | 1.64 | 473 |
| slow | 30 fF | full | 24.8 | 0.04 | 359 |
| slow | 30 fF | weak | 20.3 | 2.92 | 412 |

The limits are those of the locked specification: least swing at least
15, droop at most 5, delay at most 600 at 30 fF. The table gives the
printed figures, which gate nothing.

| Figure | Typical | Slow |
|---|---|---|
| Largest swing, 5 fF, input low at 85 % of VDD | 41.7 % | 42.3 % |
| Largest swing, 5 fF, input low at 70 % of VDD | 42.6 % | 43.2 % |
| Least swing at 30 fF against the 20 % target | 32.5 % | 24.8 % |
| Delay at 10 fF, full inputs | 169 ps | 324 ps |
| Energy per evaluation at 10 fF | 631 fJ | 496 fJ |
| of which the clock's | 331 fJ | 262 fJ |
| Area (signoff's figure, ThickGateOx included) | 299.59 um2 | |
| Area of the LEF's size | 275.8 um2 | |

About half of the energy is the clock's, which drives 8 um2 of gate. The
energy and delay were compared with a second source once
(`doc/measurements.md`, section 4).

## 6. Sign-off

signoff's drc, lvs, pex, lef, original and logic checks pass for the cell,
and its rows `dycml_xor2_swing`, `dycml_xor2_droop` and `dycml_xor2_delay`
hold at both corners. Two faults of the plan are planted on copies and
caught by lvs: A and A_b swapped in the layout
(`tests/faults/dycml_a_swap.patch`) and C1's only contact removed
(`tests/faults/dycml_c1_contact.patch`, which still passes drc). The cell
has no Liberty: it is a block, and its rows are judged by the bench.
