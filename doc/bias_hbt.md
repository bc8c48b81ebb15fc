# bias_hbt

Datasheet of the bias cell of the `fulldiff_hv` library: one reference
current, set by the VBE of an npn13G2 across a resistor, gives `VBN` for
the nMOS tails of `mcml_xor2_hv` and `VBQ` for the npn13G2 tails of
`cml_xor2_hbt`. It is drawn as a block of two rows, with thick-oxide MOS
under ThickGateOx and the npn13G2 and resistors outside it. Schematic
`xschem/bias_hbt.sch`, layout `layout/bias_hbt.tcl`, bench `bench/bias.sp`,
Verilog `verilog/bias_hbt.v` (ports only). Lengths are in um.

## 1. Design

The reference is a self-biased loop. The pMOS mirror M1 and M2 gives two
equal currents; M5, diode-connected, carries one of them down to the
diode-connected npn13G2 Q1, and M6, with its gate on M5's, carries the
other down to the rppd string R1 to R4. M5 and M6 are alike and carry the
same current, so their sources sit at one voltage, and the string carries
VBE(Q1) / R: about 24 uA at the typical corner. The point at which both
currents are zero is also a state of the loop, so a start-up path leaves
it: the long pMOS M8 pulls the node s up while the loop is off, and M10
then pulls the mirror's gate down; once current flows, M9 pulls s down
and M10 is off. M8 draws about 6 uA while the cell runs.

M3 copies the reference into the diode-connected nMOS M7, whose gate is
`VBN`: an nMOS tail of the same length and finger width mirrors it
(`mcml_xor2_hv`'s tail is 12 fingers of 2 um, 6 times M7, its follower
sinks 4 fingers each). M7's W/L of 4 keeps the tail's saturation voltage
near 0.3 V at the slow corner. M4 copies it into the
diode-connected npn13G2 Q2 over the rppd string R5 to R8, whose top is
`VBQ`: VBQ = VBE(Q2) + VBE(Q1) x R5-8 / R1-4, so an npn13G2 tail with
about 0.8 V of emitter degeneration at 500 uA hangs on it
(the fulldiff architecture, section 3, and design review R13).

The table lists the devices, as in the schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain (collector), gate (base), source (emitter) |
|---|---|---|---|---|---|
| M1, M2, M3, M4 | sg13_hv_pmos | 4.0 | 2.0 | 2 | mirror: vp (diode), vn, VBN, VBQ; vp; VDD |
| M5 | sg13_hv_nmos | 4.0 | 2.0 | 2 | vn; vn; a |
| M6 | sg13_hv_nmos | 4.0 | 2.0 | 2 | vp; vn; b |
| M7 | sg13_hv_nmos | 4.0 | 1.0 | 2 | VBN; VBN; VSS |
| M8 | sg13_hv_pmos | 0.5 | 10.0 | 1 | start-up: s; VSS; VDD |
| M9 | sg13_hv_nmos | 1.0 | 0.6 | 1 | start-up: s; vn; VSS |
| M10 | sg13_hv_nmos | 0.5 | 0.6 | 1 | start-up: vp; s; VSS |
| Q1 | npn13G2 | | | 1 emitter | a; a; VSS |
| Q2 | npn13G2 | | | 1 emitter | VBQ; VBQ; e2 |
| R1 to R4 | rppd | 0.5 | 15 each | | b to VSS in series |
| R5 to R8 | rppd | 0.5 | 18 each | | e2 to VSS in series |

Both npn13G2 are diode-connected, so each one's Vce is its VBE and its
reverse VBE is negative while it conducts: the cell keeps every npn13G2
far inside the kit's BVCEO (1.4 V) and BVEBO (1.0 V) at every corner of
the specification (section 5). The loop's devices are 2 um long, so the
current moves little with the supply: at the typical corner and 25 C the
MCML replica tail carries 143.1, 143.8 and 144.4 uA at 3.0, 3.3 and
3.6 V, 0.9 % over the I/O supply's range (`signoff sim
signoff/fulldiff.toml bias --corner typ_3p3V_25C --at vdd=3.0,3.3,3.6`,
commit 189cf6b).

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Use |
|---|---|---|---|
| `VBN` | output | Metal3, track at y = 2.52 | bias of nMOS tails: the gate of M7 |
| `VBQ` | output | Metal3, track at y = 3.36 | bias of npn13G2 tails: the base of Q2 |
| `VDD` | inout | Metal1 rail at y = 5.04, over the MOS part | supply |
| `VSS` | inout | Metal1 rails at y = 0 and 10.08, full width | ground, joined inside |

`VBN` and `VBQ` are analog outputs: they load nothing but the gates and
bases of the tails that mirror them. The Verilog view declares the ports
and drives nothing.

## 3. Layout

The cell is a block (LEF CLASS BLOCK) of two rows and 41 sites, 59.04 by
10.08. Its left 16 sites (23.04) hold every MOS, with the row template's
rails and tap segments on each row boundary and ThickGateOx over them
only, ending on the site boundary at x = 23.04 (TGO.b): Magic finds no
npn13G2 under ThickGateOx (design review R17). The lower row holds the
mirror pMOS in the order M3, M1, M2, M4 on one gate bar, the matched M1
and M2 in the middle; the upper row holds M8 under the VDD rail and M7,
M10, M9, M5 and M6 under the upper VSS rail, M9, M5 and M6 on one gate
bar; M7's two fingers have a gate bar of their own, and its drain column
sits over M3's. One NWell covers both pMOS rows: Magic puts nBuLay under every NWell,
and two nBuLay regions need 1.5 um between them (NBL.b).

The right part holds Q1 and Q2, the kit's npn13G2 from `sg13g2_pr.gds`
read after `gds readonly true` (`tpl::kit_cell`), side by side in one
orientation, and the eight rppd from Magic's generator (`bar 0`, `guard 0`,
`vias 0`) laid flat in one stack, R1 to R4 above R5 to R8. The VSS rails
run on over this part, joined by a Metal1 strap. This Magic writes no
EXTBlock (111/0) for an rppd from the kit's cifout rule, and an rppd
without it is no device to lvs, so the layout gives EXTBlock as a Magic
mask hint over the whole stack; two rectangles, one a string, broke
EXTB.b.

The lower row's nMOS band is empty, so the block is larger than its
devices need: a later layout can fold the resistor stack or the MOS part
into it.

## 4. Bench

`bench/bias.sp` (`doc/measurements.md`, section 3.2) ramps VDD from 0
over 1 us, so the loop must start through M8 to M10, and loads `VBN` with
a replica of `mcml_xor2_hv`'s tail (design 140 uA) and `VBQ` with a
replica of the HBT tail, an npn13G2 over 1.6 kohm of rsil (design
500 uA). It prints the largest Vce and reverse VBE of Q1 and Q2 over the
whole transient and the replica currents; a replica under half its design
value stops the run, so a cell that does not start fails its rows.

## 5. Figures

The figures below were printed by signoff on the netlist that `signoff
extract` writes, at both corners of the specification and at the I/O fast
corner's 3.6 V, cold and hot, with each corner's process
(`signoff run signoff/fulldiff.toml`, commit 189cf6b; the same runs as
`signoff sim signoff/fulldiff.toml bias`).

| Corner, supply, temperature | Vce, largest | Reverse VBE, largest | VBN | VBQ | MCML tail | HBT tail |
|---|---|---|---|---|---|---|
| typical, 3.3 V, 25 C | 0.753 V | 0.000 V | 0.942 V | 1.625 V | 143.8 uA | 498.2 uA |
| slow, 3.0 V, 125 C | 0.637 V | 0.000 V | 0.929 V | 1.353 V | 108.6 uA | 261.0 uA |
| typical process, 3.6 V, -40 C | 0.825 V | 0.000 V | 0.958 V | 1.790 V | 159.0 uA | 703.9 uA |
| slow process, 3.6 V, -40 C | 0.829 V | 0.000 V | 0.997 V | 1.786 V | 144.9 uA | 610.6 uA |
| typical process, 3.6 V, 125 C | 0.630 V | 0.000 V | 0.895 V | 1.362 V | 119.4 uA | 305.1 uA |
| slow process, 3.6 V, 125 C | 0.637 V | 0.000 V | 0.931 V | 1.361 V | 109.6 uA | 264.0 uA |

The rows `bias_vce`, `bias_vce_cold` and `bias_vce_hot` hold Vce to 1.4 V,
and `bias_vbe_reverse`, `_cold` and `_hot` reverse VBE to 1.0 V: every one
is met with over 0.5 V to spare. The largest reverse VBE is that of the
first instant of the ramp, when both junctions are at 0 V; once the
devices conduct it is -VBE. The Vce rows also hold through the start-up.

The printed row `bias_current` holds a replica's current within 20 % of
its design value; the greatest deviation is 47.8 %, the HBT tail at the
slow corner, and the row is printed as missed. That tail's current is
(VBQ - VBE) over rsil, which is 14 % more resistive at the slow corner and
hotter, while VBE of Q1, which sets VBQ's drop, falls at 125 C. For an
HBT rival with rsil loads, as the plan draws it, the swing is that current
times the loads, so the rsil's share cancels and the swing follows the
drop alone (design review R4: the swing rows bind the product); the MCML
tail moves
by -22 % to +14 % from its 140 uA. The cell draws 101.4 uA from VDD at the typical corner
(836.8 fJ per 2.5 ns), 4 branches of the reference and M8's pull-up.

The Vce of both devices was compared with the node voltages of a DC
operating point once (`doc/measurements.md`, section 4.3).

## 6. Sign-off

signoff's drc, lvs, pex, lef and original checks pass for the cell, and
its rows `bias_vce`, `bias_vce_cold`, `bias_vce_hot`, `bias_vbe_reverse`,
`bias_vbe_reverse_cold` and `bias_vbe_reverse_hot` hold. The cell has no
logic: in `signoff/fulldiff.toml` it names `bench = "bias"` with its
reason, and that bench's binding rows stand in for the logic check. The
bench lists `vbe_reverse_max_v` in `as_printed`, since a conducting
npn13G2's reverse VBE is negative or zero and signoff would otherwise
fail a lone maximum met only by being negative.
