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
current towards one of two pMOS loads, sg13_hv_pmos with their gates on
VSS, in triode: the drain on the side of the higher input, d1 or d2,
sits about 0.65 V below the other at the typical corner. In the second
stage the lower of d1 and d2 turns on harder one of two pMOS: M6 pulls
the node o up, and M7 feeds the nMOS mirror M8 and M9, which pulls o
down. Both conduct in each state, so o is ratioed, but the stronger side
holds it within 0.15 V of a rail at both corners. An inverter buffers o
onto the output Y, which is A.

The tail's gate is on VDD, so its current follows the process, the
supply and the temperature, and so does the drop that it asks of a load.
Two clamps bound that drop: M12, an sg13_hv_nmos from VDD to d1 with its
gate on A, and M13 from VDD to d2 with its gate on A_b. Each clamp's gate
is the input of the other side, at the low level while its own side
conducts, so it starts to carry current once its drain falls about one
VGS below that level, and the tail node, which hangs one VGS below the
high input, cannot fall far enough to turn on the device whose gate is at
the low level. The tail may then draw more than one load can carry, as
it does with slow devices at -40 C, and the pair still steers, at every
corner of section 5.

The table lists the devices, as in the schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain; gate; source |
|---|---|---|---|---|---|
| M1, M2 | sg13_hv_nmos | 6.0 | 0.6 | 6 | input pair: d1, d2; A_b, A; tail |
| M5 | sg13_hv_nmos | 1.0 | 0.62 | 1 | tail: tail; VDD; VSS |
| M12, M13 | sg13_hv_nmos | 1.0 | 0.6 | 1 | clamps: VDD; A, A_b; d1, d2 |
| M3, M4 | sg13_hv_pmos | 1.15 | 0.5 | 1 | loads: d1, d2; VSS; VDD |
| M6 | sg13_hv_pmos | 4.0 | 0.5 | 2 | pull-up: o; d1; VDD |
| M7 | sg13_hv_pmos | 4.95 | 0.5 | 3 | mirror input: mirror; d2; VDD |
| M8 | sg13_hv_nmos | 0.95 | 0.6 | 1 | mirror diode: mirror; mirror; VSS |
| M9 | sg13_hv_nmos | 0.95 | 0.6 | 1 | pull-down: o; mirror; VSS |
| M10 | sg13_hv_nmos | 1.6 | 0.6 | 2 | output: Y; o; VSS |
| M11 | sg13_hv_pmos | 2.8 | 0.5 | 2 | output: Y; o; VDD |

Every device has at least the length that the kit's process specification
rates for 3.3 V (sections 2.4 and 2.5). The cell has no bias pin and
needs no `bias_hbt`.

The table gives the first stage's operating point with A low and full
inputs (one-off operating points of the netlist that `signoff extract
signoff/fulldiff.toml diff2cmos_hv` writes, commit a50b098, with the
kit's corner libraries; currents from the devices' operating points).

| Process, VDD, temperature | tail | d1 | d2 | Tail current | M12 |
|---|---|---|---|---|---|
| typical, 3.3 V, 25 C | 1.415 V | 1.573 V | 2.222 V | 371 uA | 12.9 uA |
| slow, 3.0 V, 125 C | 1.212 V | 1.376 V | 2.094 V | 209 uA | 6.1 uA |
| slow, 3.3 V, -40 C | 1.360 V | 1.473 V | 1.895 V | 402 uA | 21.5 uA |

The input device on the side of the high input is in triode, its drain
0.36 V to 0.57 V below its saturation voltage at the points run (those
of the table, typical 3.3 V and slow 3.0 V at -40 C, fast 3.6 V at -40 C
and 125 C, full and weak inputs), and the other stays in saturation,
0.09 V to 0.64 V above it. The pair as a whole is thus not in
saturation; section 4 gives the reason.

The static current is the tail's and that of the second stage, which is
larger when Y is 1, as M7 and the mirror then carry current; the bench
prints both (section 5).

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Capacitance, typical | Capacitance, slow |
|---|---|---|---|---|
| `A` | input | Metal1, at x = 14.16 | 23.81 fF | 22.99 fF |
| `A_b` | input | Metal1, at x = 11.28 | 24.04 fF | 23.30 fF |
| `Y` | output | Metal1, at x = 1.68 | | |
| `VDD` | inout | Metal1 rail at y = 5.04 | | |
| `VSS` | inout | Metal1 rail at y = 0 | | |

The capacitance is the Liberty's, charge over swing from the extracted
netlist with each input ramped over its own swing (`doc/measurements.md`,
sections 6.1 and 6.3); signoff's arcs check found 23.80 to 24.05 fF
(typical) and 22.95 to 23.29 fF (slow) in its own runs. Each input holds
one half of the pair and the clamp of the other side. Inputs are legal
when the pair is complementary, at the library's levels: high at VDD
(or at least 95 % of VDD), low 15 % of VDD below VDD (`legal = "A ^ A_b"`
and the `levels` of the locked limits). The inputs are MOS gates and draw
no DC current. The Liberty file declares both inputs, with the levels as
a comment in each pin group, and one arc from A, for which A_b moves the
other way; its input thresholds are 50 % of each input's swing, which is
what signoff's arcs check simulates. The Verilog model gives Y = A for a
legal pair and x when A equals A_b.

## 3. Layout

The cell is 15 sites by one row, 21.60 by 5.04 (108.86 um2), on the row
template: rails with a tap segment in every site, NWell and pSD at the
template's heights, ThickGateOx and DigiBnd over the whole cell. The nMOS
band sets the width: 19 nMOS fingers and the gaps between their
diffusions. From the left: the output inverter (Y on the Metal2 track at
x = 1.68), the mirror M8 and M9 in one diffusion, then M1, M12, M13 and
M2 in one diffusion of 14 fingers about the clamps' shared VDD column at
x = 12.72, which a Metal1 strap takes straight up to the VDD rail, and
the tail M5 alone at the right end. d1, d2 and the tail run on Metal2 over
the pair. Each clamp's gate reaches the other input's contact on Metal2,
A_b at y = 2.10 and A at y = 2.70, so that the crossing stays within 2 um
of the centre and off the drains' wiring.

The loads M3 and M4 sit over the pair's outer fingers, raised 0.25 off
the pMOS band's floor; their gates reach VSS through Metal1 straps over
those fingers, and their drains drop on Metal2 to the d1 and d2 buses.
M6 and M7 take their gates from the same buses through a contact past
each device's diffusion. M6 stays at x = 9.94: at other places tried,
Magic writes 5 nm ThickGateOx steps of its own at the tap gaps above it,
which break TGO.f. A and A_b sit on Metal2 tracks over the pair's gate
bars, clear of M6's and M7's.

The extracted wiring capacitance of the cell's nets (`signoff extract
signoff/fulldiff.toml diff2cmos_hv`, commit a50b098, summed over each
net's capacitors) is given in the table; signoff's pex figure for the
cell is 19.49 fF.

| Net | Wiring capacitance |
|---|---|
| d1, d2 | 3.57 fF, 3.74 fF |
| tail | 4.35 fF |
| o, mirror | 3.09 fF, 3.39 fF |
| A, A_b | 3.19 fF, 2.82 fF |
| Y | 0.57 fF |

## 4. Sizing

The cell misses the binding row `diff2cmos_delay` at the slow corner:
700.0 ps with weak inputs and 648.1 ps with full ones, against 600 ps at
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
| 5, the cell | nMOS pair, pMOS triode loads with input clamps, pMOS pull-up and mirrored pull-down, inverter | 683 ps | 452 uA | 18.5 um |

Probe 4 was the fastest, but its low output sits about 0.3 V above VSS
(10.2 % of VDD at the typical corner), outside the logic check's 10 % of
a rail and the characteriser's 1 % at the end of a run. Probe 3 comes to
611 ps with every width doubled, at 0.9 mA and 128 um of nMOS, which is
about 90 sites in the row's 1 um nMOS band, and to 586 ps with every
width tripled, at 1.4 mA; its wiring would add to both. The cell keeps
probe 5, which matches probe 3 at the same current with under a third of
its nMOS width, and leaves the row open in `signoff/pending` with its
figures.

The second stage sets how far the pair's drains must swing. M6 and M7
are pMOS with their sources on VDD, so the lower drain must sit more
than one pMOS threshold below VDD: it sits 1.6 V to 1.8 V below at the
operating points of section 1. An input device with its gate at VDD is in
saturation only while its drain is within one threshold of its gate:
with the body effect of its source near 1.4 V, 0.78 V to 0.97 V below
VDD over the corners, which leaves M6 and M7 0.16 V to 0.30 V of
overdrive. The pair's on device therefore works in triode, and the
clamps bound how deep. Probes that kept the pair in saturation put gain
or a level shift before it, and all were slower at the slow corner:
nMOS source followers before the pair took 1.1 ns to 1.2 ns at 0.8 mA
to 1.0 mA, a saturated preamplifier before the second stage 0.91 ns to
1.1 ns.

The clamps' width trades the pair's margin at the cold corners against
its speed at the hot ones (schematic netlist, 24 conditions: tt, ss, ff,
sf and fs at 3.0 V and 3.6 V, -40 C and 125 C, the typical corner and
three more points at 0 C and -40 C, each with full and weak inputs): 0.5 um
left the cell converting with typical, slow and fast devices but not
with fast nMOS and slow pMOS (fs) at -40 C with weak inputs; 1.0 um, the
cell's, converts at all of them; 2.0 um costs 3 ps at the slow corner.
With the tail 15 % wider than the cell's it still converts at every
point, 67 ps slower at the worst.

The output inverter's nMOS sets the balance of the two edges, and with it
the duty-cycle distortion (full inputs, 30 fF, schematic netlists with
M10 edited): 1.4 um, 1.5 um, 1.6 um, 1.7 um and 1.8 um give +63.0 ps,
+44.5 ps, +27.4 ps, +11.4 ps and -3.8 ps typical, and +44.1 ps, +17.4 ps,
-7.0 ps, -29.6 ps and -50.7 ps slow. The cell's 1.6 um has the least of
the worst over both corners; none meets the printed row's 20 ps at both.

## 5. Figures

The bench `bench/diff2cmos.sp` (`doc/measurements.md`, section 3.4) ran on
the extracted cell at both corners, at 10 fF and 30 fF, with full and weak
inputs (`signoff sim signoff/fulldiff.toml diff2cmos --at cl=10f,30f --at
in_hi=1.0,0.95`, commit a50b098). The table gives its figures; tpLH is Y
rising.

| Corner | Load | Inputs | tpLH | tpHL | Worst | DCD |
|---|---|---|---|---|---|---|
| typical | 10 fF | full | 349.0 ps | 367.9 ps | 367.9 ps | +37.9 ps |
| typical | 10 fF | weak | 373.8 ps | 404.8 ps | 404.8 ps | +62.2 ps |
| typical | 30 fF | full | 425.0 ps | 438.2 ps | 438.2 ps | +26.6 ps |
| typical | 30 fF | weak | 451.8 ps | 479.2 ps | 479.2 ps | +54.8 ps |
| slow | 10 fF | full | 530.7 ps | 542.0 ps | 542.0 ps | +22.6 ps |
| slow | 10 fF | weak | 571.8 ps | 593.7 ps | 593.7 ps | +43.8 ps |
| slow | 30 fF | full | 648.1 ps | 644.0 ps | 648.1 ps | -8.1 ps |
| slow | 30 fF | weak | 691.5 ps | 700.0 ps | 700.0 ps | +17.0 ps |

The duty-cycle distortion is printed with its sign here (`dcd_signed_ps`;
the row reads its magnitude, `dcd_ps`). Each value equals twice tpHL less
tpLH of the same run to the printed digit, the hand check of
`doc/measurements.md`, section 4.5: at the typical corner, 30 fF and full
inputs, 2 x (438.24 - 424.96) = 26.56 ps, and at the slow corner
2 x (644.01 - 648.06) = -8.10 ps.

The static current from VDD is 452.1 uA with Y at 0 and 597.0 uA with Y
at 1 at the typical corner, 242.7 uA and 343.0 uA at the slow one (full
inputs; weak inputs move it by under 17 uA). The energy per 2.5 ns period
of the 400 MHz wave, two output edges, is 4667.7 fJ at the typical corner
and 2482.9 fJ at the slow one at 10 fF (full inputs), nearly all of it the
static current's.

The same bench, with the same command, runs the project's row
`diff2cmos_cold_delay` at -40 C with the processes of both corners: Y
follows A at 3.0 V, 3.3 V and 3.6 V with full and weak inputs, worst
590.6 ps (slow process, 3.0 V, weak inputs, 30 fF), within the 1.25 ns
half period. The table gives the worst edge at 30 fF over full and weak
inputs and the three supplies for every process of the kit, at three
temperatures, from one-off runs of `bench/diff2cmos.sp` on the extracted
netlist with the kit's corner libraries (resistors, capacitors and HBTs
at their typical corner with tt, sf and fs, worst with ss, best with ff;
commit a50b098). Each of the 90 runs found every crossing of Y, and at
DC Y lies within 0.3 mV of its rail.

| MOS process | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 484 ps | 514 ps | 653 ps |
| ss | 591 ps | 593 ps | 700 ps |
| ff | 425 ps | 472 ps | 615 ps |
| sf | 411 ps | 518 ps | 703 ps |
| fs | 730 ps | 682 ps | 724 ps |

Every worst edge of the table is at 3.0 V with weak inputs. The
duty-cycle distortion grows at -40 C, to 256 ps with slow devices at
3.6 V and 561 ps with fs at 3.0 V (weak inputs), as the clamps carry
more of the tail current there and o swings less.

The Liberty tables give the same delays. The table lists them at an input
transition of 50 ps, interpolated (`tclsh tcl/libtable.tcl
lib/fulldiff_hv_CORNER.lib diff2cmos_hv A Y 50 5 10 20 30`, commit
a50b098).

| Corner | Load | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| typical | 5 fF | 325.4 ps | 346.0 ps | 61.9 ps | 66.1 ps |
| typical | 10 fF | 349.2 ps | 369.6 ps | 83.9 ps | 84.3 ps |
| typical | 30 fF | 425.3 ps | 439.7 ps | 168.2 ps | 144.3 ps |
| slow | 5 fF | 492.5 ps | 508.3 ps | 92.4 ps | 92.6 ps |
| slow | 10 fF | 529.1 ps | 542.9 ps | 126.4 ps | 119.4 ps |
| slow | 30 fF | 647.0 ps | 645.2 ps | 258.7 ps | 211.7 ps |

At 30 fF they lie within 1.5 ps of the bench's full-input figures, though
the bench's inputs are 50 ps from rail to rail of their swing and the
Liberty's index is a 20 % to 80 % time. Leakage in the Liberty is the
static power: 1.49 mW and 1.97 mW in the two states at the typical
corner, 0.73 mW and 1.03 mW at the slow one.

## 6. Sign-off

signoff's drc, lvs (13 devices, 5 ports), pex, lef, original and abutment
checks pass for the cell, and so do logic, liberty and arcs at both
corners, with the pair driven at the levels of the locked limits (the
arcs check's delay, transition, capacitance, leakage and energy items all
within their bounds). The routed block places and routes it beside 35
`inv_hv` (`doc/block.md`), and signoff's routed drc, lvs and
`uses/diff2cmos_hv` pass. The row `diff2cmos_delay` is missed at the slow
corner (section 4) and stands in `signoff/pending` with its figures; the
printed row `diff2cmos_dcd` reads 26.6 ps typical and 8.1 ps slow against
its 20 ps, and stands there too. The project's row `diff2cmos_cold_delay`
(`signoff/fulldiff.toml`) holds. The locked row `diff2cmos_cin` waits for
a bench that prints the input capacitance; the Liberty's 24.04 fF is
under its 25 fF.
