# diff2cmos_hv

Datasheet of the current-mode to CMOS converter of the `fulldiff_hv`
library: a static cell of thick-oxide devices at 3.3 V, one row high and
15 sites wide, on the row template. It reads a differential pair at the
library's current-mode levels and gives a CMOS output, so that the result
of a static rival can reach static logic. Schematic
`xschem/diff2cmos_hv.sch`, layout `layout/diff2cmos_hv.tcl`, arcs
`char/diff2cmos_hv.tcl`, Liberty `lib/fulldiff_hv_CORNER.lib`, Verilog
`verilog/diff2cmos_hv.v`, bench `bench/diff2cmos.sp`. Lengths are in um.

## 1. Design

The cell has three stages. An nMOS input pair with a tail steers its
current into one of two pMOS loads, sg13_hv_pmos with their gates on VSS,
in triode: the drain on the side of the higher input, d1 or d2, sits about
0.6 V below the other at the typical corner. The inputs stay near VDD,
and the resistive loads keep the pair's drains high enough for its
source node, 1.44 V at the typical corner, to leave the pair out of deep
triode at the slow one. In the second stage the lower of d1 and d2 turns
on harder one of two pMOS: M6 pulls the node o up, and M7 feeds the nMOS
mirror M8 and M9, which pulls o down. Both conduct in each state, so o is
ratioed, but the stronger side holds it within 0.14 V of a rail at both
corners. An inverter buffers o onto the output Y, which is A.

The table lists the devices, as in the schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain; gate; source |
|---|---|---|---|---|---|
| M1, M2 | sg13_hv_nmos | 7.0 | 0.6 | 7 | input pair: d1, d2; A_b, A; tail |
| M5 | sg13_hv_nmos | 1.0 | 0.65 | 1 | tail: tail; VDD; VSS |
| M3, M4 | sg13_hv_pmos | 1.15 | 0.5 | 1 | loads: d1, d2; VSS; VDD |
| M6 | sg13_hv_pmos | 4.0 | 0.5 | 2 | pull-up: o; d1; VDD |
| M7 | sg13_hv_pmos | 4.95 | 0.5 | 3 | mirror input: mirror; d2; VDD |
| M8 | sg13_hv_nmos | 0.95 | 0.6 | 1 | mirror diode: mirror; mirror; VSS |
| M9 | sg13_hv_nmos | 0.95 | 0.6 | 1 | pull-down: o; mirror; VSS |
| M10 | sg13_hv_nmos | 1.8 | 0.6 | 2 | output: Y; o; VSS |
| M11 | sg13_hv_pmos | 2.8 | 0.5 | 2 | output: Y; o; VDD |

Every device has at least the length that the kit's process specification
rates for 3.3 V (sections 2.4 and 2.5). The tail's gate is on VDD, so its
current follows the process and the supply: 361 uA at the typical corner
and 201 uA at the slow one, with the inputs full (one-off operating
points of the schematic netlist with the kit's models). The cell has no
bias pin and needs no `bias_hbt`.

The static current is the tail's and that of the second stage, which is
larger when Y is 1 (M7 and the mirror carry 195 uA at the typical corner)
than when Y is 0 (48 uA through M6 and 43 uA through M7); the bench prints
both (section 5).

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Capacitance, typical | Capacitance, slow |
|---|---|---|---|---|
| `A` | input | Metal1, at x = 17.04 | 26.17 fF | 25.47 fF |
| `A_b` | input | Metal1, at x = 8.40 | 26.27 fF | 25.54 fF |
| `Y` | output | Metal1, at x = 1.68 | | |
| `VDD` | inout | Metal1 rail at y = 5.04 | | |
| `VSS` | inout | Metal1 rail at y = 0 | | |

The capacitance is the Liberty's, charge over swing from the extracted
netlist with each input ramped over its own swing (`doc/measurements.md`,
sections 6.1 and 6.3); signoff's arcs check found 26.15 to 26.28 fF
(typical) in its own runs. Inputs are legal when the pair is
complementary, at the library's levels: high at VDD (or at least 95 % of
VDD), low 15 % of VDD below VDD (`legal = "A ^ A_b"` and the `levels` of
the locked limits). The inputs are MOS gates and draw no DC current. The
Liberty file declares both inputs, with the levels as a comment in each
pin group, and one arc from A, for which A_b moves the other way; its
input thresholds are 50 % of each input's swing, which is what signoff's
arcs check simulates. The Verilog model gives Y = A for a legal pair and
x when A equals A_b.

## 3. Layout

The cell is 15 sites by one row, 21.60 by 5.04 (108.86 um2), on the row
template: rails with a tap segment in every site, NWell and pSD at the
template's heights, ThickGateOx and DigiBnd over the whole cell. The nMOS
band sets the width: 19 nMOS fingers and the gaps between their
diffusions. From the left: the output inverter (Y on the Metal2 track at
x = 1.68), the mirror M8 and M9 in one diffusion, then the input pair in
one diffusion of 14 fingers about its tail column at x = 12.72, and the
tail M5 alone at the right end. The loads M3 and M4 and the pMOS M6 and M7 sit over the
pair, mirrored about the same column, so that d1 and d2 are wired alike;
d1, d2 and the tail run on Metal2 over the pair. M6 sits 0.36 further
out than M7's mirror image: at the mirror position Magic writes 5 nm
ThickGateOx steps of its own at the tap gaps above it, which break TGO.f.
The gates of M3 and M4 reach VSS through Metal1 straps, that of M5 reaches
VDD. A and A_b sit on Metal2 tracks symmetric about the pair.

The extracted wiring capacitance of the cell's nets (`signoff extract
signoff/fulldiff.toml diff2cmos_hv`, commit 81a10d0, summed over each
net's capacitors) is given in the table; signoff's pex figure for the
cell is 18.05 fF.

| Net | Wiring capacitance |
|---|---|
| d1, d2 | 3.36 fF, 3.78 fF |
| tail | 4.52 fF |
| o, mirror | 3.06 fF, 2.95 fF |
| A, A_b | 2.16 fF, 2.15 fF |
| Y | 0.57 fF |

d2 carries more than d1: M7 has three fingers to M6's two, and the tail
bus passes it on its way to M5.

## 4. Sizing

The cell misses the binding row `diff2cmos_delay` at the slow corner:
704.6 ps with weak inputs and 663.5 ps with full ones, against 600 ps at
30 fF (section 5). This section gives the probes that led to the cell and
why none met the row at a size fit for a row cell. They were one-off
ngspice runs of schematic decks with the kit's models, not kept; the
figures are the worst edge at 30 fF at the slow corner with weak inputs,
and the current the typical corner's supply current with A low.

The thick-oxide devices set the pace. An inverter of sg13_hv devices
driving four copies of itself (FO4) takes 140 ps to 220 ps at the typical
corner and 240 ps to 330 ps at the slow one, so 600 ps at the slow corner
is about two such stages, while the input is a differential of 0.30 V
near VDD and the output must reach both rails through 30 fF. Inputs near
VDD cannot drive a pMOS, and an nMOS pair under them has little headroom
at 3.0 V, so every probe had an nMOS pair or nMOS followers first.

| Probe | Stages | Worst delay | Current | nMOS width |
|---|---|---|---|---|
| 1 | nMOS pair, pMOS diode loads, symmetric mirrors, two inverters | 895 ps | 720 uA | about 45 um |
| 2 | one inverter, cross-coupled pMOS beside the diode loads | 746 ps | 1300 uA | about 63 um |
| 3 | nMOS followers, self-biased complementary amplifier (Bazes), inverter | 698 ps | 450 uA | about 64 um |
| 3, scaled by 2 | the same, every width doubled | 611 ps | 910 uA | about 128 um |
| 4 | followers and self-biased amplifier driving Y without an inverter | 483 ps | 1140 uA | about 126 um |
| 5, the cell | nMOS pair, pMOS triode loads, pMOS pull-up and mirrored pull-down, inverter | 689 ps | 452 uA | 18.7 um |

Probe 4 was the fastest, but its low output sits about 0.3 V above VSS
(10.2 % of VDD at the typical corner), outside the logic check's 10 % of
a rail and the characteriser's 1 % at the end of a run. Probe 3 comes to
611 ps with every width doubled, at 0.9 mA and 128 um of nMOS, which is
about 90 sites in the row's 1 um nMOS band, and to 586 ps with every
width tripled, at 1.4 mA; its wiring would add to both. The cell keeps
probe 5, which matches probe 3 at the same current with under a third of
its nMOS width, and leaves the row
open in `signoff/pending` with its figures. Raising probe 5's current
did not buy delay: every width of an earlier sizing doubled gave 632 ps
at 1.19 mA, and a
wider tail alone pulled d1 and d2 low enough to stop the second stage.

The output inverter's nMOS sets the balance of the two edges, and with it
the duty-cycle distortion: 1.4 um gave +90 ps at the typical corner and
1.8 um gives +22.6 ps typical and -33.0 ps slow (full inputs, schematic),
where 1.6 um and 1.7 um gave +54 ps and +38 ps typical (`signoff sim signoff/fulldiff.toml
diff2cmos --schematic` on edited netlists). The printed row asks 20 ps.

## 5. Figures

The bench `bench/diff2cmos.sp` (`doc/measurements.md`, section 3.4) ran on
the extracted cell at both corners, at 10 fF and 30 fF, with full and weak
inputs (`signoff sim signoff/fulldiff.toml diff2cmos --at cl=10f,30f --at
in_hi=1.0,0.95`, commit 81a10d0). The table gives its figures; tpLH is Y
rising.

| Corner | Load | Inputs | tpLH | tpHL | Worst | DCD |
|---|---|---|---|---|---|---|
| typical | 10 fF | full | 363.2 ps | 383.9 ps | 383.9 ps | +41.4 ps |
| typical | 10 fF | weak | 383.6 ps | 407.8 ps | 407.8 ps | +48.4 ps |
| typical | 30 fF | full | 439.6 ps | 452.0 ps | 452.0 ps | +24.8 ps |
| typical | 30 fF | weak | 461.1 ps | 478.1 ps | 478.1 ps | +34.0 ps |
| slow | 10 fF | full | 546.7 ps | 551.2 ps | 551.2 ps | +9.1 ps |
| slow | 10 fF | weak | 586.4 ps | 591.7 ps | 591.7 ps | +10.5 ps |
| slow | 30 fF | full | 663.5 ps | 647.3 ps | 663.5 ps | -32.3 ps |
| slow | 30 fF | weak | 704.6 ps | 690.6 ps | 704.6 ps | -28.0 ps |

The duty-cycle distortion is printed with its sign here (`dcd_signed_ps`;
the row reads its magnitude, `dcd_ps`). Each value equals twice tpHL less
tpLH of the same run to the printed digit, the hand check of
`doc/measurements.md`, section 4.5: at the typical corner, 30 fF and full
inputs, 2 x (452.01 - 439.63) = 24.76 ps, and at the slow corner
2 x (647.33 - 663.47) = -32.28 ps.

The static current from VDD is 451.6 uA with Y at 0 and 590.5 uA with Y
at 1 at the typical corner, 232.0 uA and 333.4 uA at the slow one (full
inputs; weak inputs move it by under 7 uA). The energy per 2.5 ns period
of the 400 MHz wave, two output edges, is 4672.9 fJ at the typical corner
and 2429.8 fJ at the slow one at 10 fF (full inputs), nearly all of it the
static current's.

The Liberty tables give the same delays. The table lists them at an input
transition of 50 ps, interpolated (`tclsh tcl/libtable.tcl
lib/fulldiff_hv_CORNER.lib diff2cmos_hv A Y 50 5 10 20 30`, commit 81a10d0).

| Corner | Load | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| typical | 5 fF | 338.7 ps | 361.4 ps | 63.2 ps | 68.4 ps |
| typical | 10 fF | 362.5 ps | 384.5 ps | 85.5 ps | 85.7 ps |
| typical | 30 fF | 439.0 ps | 452.1 ps | 170.4 ps | 140.3 ps |
| slow | 5 fF | 508.2 ps | 518.5 ps | 92.9 ps | 91.7 ps |
| slow | 10 fF | 544.5 ps | 551.5 ps | 127.0 ps | 116.5 ps |
| slow | 30 fF | 661.7 ps | 647.6 ps | 259.0 ps | 198.1 ps |

At 30 fF they lie within 1.8 ps of the bench's full-input figures, though
the bench's inputs are 50 ps from rail to rail of their swing and the
Liberty's index is a 20 % to 80 % time: the cell's delay moves by under
3 ps between transitions of 18.6 ps and 100 ps. Leakage in the Liberty is
the static power: 1.49 mW and 1.95 mW in the two states at the typical
corner, 0.70 mW and 1.00 mW at the slow one.

## 6. Sign-off

signoff's drc, lvs (11 devices, 5 ports), pex, lef, original and abutment
checks pass for the cell, and so do logic, liberty and arcs at both
corners, with the pair driven at the levels of the locked limits (the
arcs check's delay, transition, capacitance, leakage and energy items all
within their bounds). The routed block places and routes it beside 35
`inv_hv` (`doc/block.md`), and signoff's routed drc, lvs and
`uses/diff2cmos_hv` pass. The row `diff2cmos_delay` is missed at the slow
corner (section 4) and stands in `signoff/pending` with its figures; the
printed row `diff2cmos_dcd` reads 24.8 ps typical and 32.3 ps slow against
its 20 ps.
