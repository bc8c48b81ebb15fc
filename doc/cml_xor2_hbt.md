# cml_xor2_hbt

Datasheet of the SiGe HBT CML XOR2 of the `fulldiff_hv` library: a
static current-mode XOR/XNOR of npn13G2 and rsil at 3.3 V, biased by
`bias_hbt`, drawn as a block. Schematic `xschem/cml_xor2_hbt.sch`,
layout `layout/cml_xor2_hbt.tcl`, bench `bench/cml_xor2_hbt.sp`,
Verilog `verilog/cml_xor2_hbt.v`, breakdown report `reports/hbt_vce.md`.
Lengths are in um.

## 1. Design

The cell is the npn Gilbert XOR: a tail current, set by `VBQ` from
`bias_hbt` across the tail's emitter resistor, is steered by the lower
pair (B) into one of the upper pairs' common emitters, eu1 or eu2, and
from there by the upper quad (A) into Y or Y_b. The output that takes
the current falls by the current times its load; the other stays near
VDD. Y = A xor B, and Y_b is its complement. The loads, the tail's
degeneration, the followers' collector resistor and their sinks are
rsil.

The npn13G2's breakdown sets the topology (the fulldiff architecture,
section 3, and design review R3, R11 and R13): every npn13G2 must stay
under 1.4 V of Vce and 1.0 V of reverse VBE at both corners and at 3.6 V
cold and hot.

- A drives the upper quad unshifted. In the upper quad the off device
  shares its emitter with the on device, so its Vce is one VBE plus the
  input crossing's overshoot; any shift of A below VDD would add to it.
  The on device's base sits above its collector by the output swing: its
  forward VBC is about 0.6 V, against the printed 0.3 V target.
- B drives the lower pair through emitter followers Q8 and Q9, one VBE
  down. Their collectors share R4, whose drop (the two followers'
  current, which does not depend on B) keeps their Vce under 1.4 V when
  B is low at 80 % of 3.6 V. Their sinks R5 and R6 are rsil, not npn13G2:
  a sink under a node near VDD - VBE would see more than 1.4 V. The
  shift takes its current from the cell, so an input pin carries only a
  base current.
- The tail Q7 sits about two VBE below VDD, so its Vce grows as VBE falls:
  its emitter resistor R3 drops about 0.88 V at the typical corner, set
  from the 3.6 V, 125 C case (review R13). The drop is VBQ minus the
  tail's VBE; `bias_hbt` makes it nearly constant over temperature
  (`doc/bias_hbt.md`, section 1), so the swing, the tail current times
  the load, holds at both corners.
- R7 joins eu1 and eu2. Without it the idle upper pair's emitter floats
  up when its lower device turns off: in a schematic probe the lower
  pair then reached 1.47 V of Vce and the idle pair 0.52 V of reverse
  VBE. Through R7 the idle pair keeps a small current, about VT ln(I_tail
  / I_bleed) / R7. The plan's probe had a bleed resistor across each
  lower device; in rsil two of 20 kohm are 2,857 squares each, and their
  capacitance halved the speed of the probe.

These Vce limits hold with the supply settled. Until `bias_hbt` has
started, `VBQ` is low, so Q7 is off while its collector follows VDD
less two VBE: VDD must rise over at least 1 us, from 0 or after a dip,
as in the ramp of `bench/bias.sp`. A supply that rises within tens of
nanoseconds takes Q7 past 1.4 V before `bias_hbt` starts (section 5).

The table lists the devices, as in the schematic. Every resistor is rsil,
0.5 wide; its length is the drawn total of its bars.

| Device | Type | Size | Collector, base, emitter (resistor: ends) |
|---|---|---|---|
| Q1, Q4 | npn13G2 | 1 emitter | upper quad: Y; A, A_b; eu1, eu2 |
| Q2, Q3 | npn13G2 | 1 emitter | upper quad: Y_b; A_b, A; eu1, eu2 |
| Q5, Q6 | npn13G2 | 1 emitter | lower pair: eu1, eu2; bs, bs_b; el |
| Q7 | npn13G2 | 1 emitter | tail: el; VBQ; et |
| Q8, Q9 | npn13G2 | 1 emitter | B followers: fc; B, B_b; bs, bs_b |
| R1, R2 | rsil | L 47.56 (3 bars, 690 ohm) | loads: VDD to Y, Y_b |
| R3 | rsil | L 64.5 (5 bars, 952 ohm) | tail degeneration: et to VSS |
| R4 | rsil | L 50 (5 bars, 758 ohm) | followers' collector: VDD to fc |
| R5, R6 | rsil | L 572 (28 bars, 8.15 kohm) | follower sinks: bs, bs_b to VSS |
| R7 | rsil | L 214.5 (14 bars, 3.12 kohm) | bleed: eu1 to eu2 |

The resistances are those of the drawn bars in the kit's typical model
at 25 C (section 3): each bar adds its two rsil heads.

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Use |
|---|---|---|
| `A`, `A_b` | input | upper-quad input pair (npn13G2 bases) |
| `B`, `B_b` | input | follower inputs, lower pair |
| `VBQ` | input | tail bias from `bias_hbt` (Metal3 track) |
| `Y`, `Y_b` | output | outputs |
| `VDD` | inout | supply |
| `VSS` | inout | ground |

Inputs are legal when each pair is complementary, at the library's
levels: high at VDD (or at least 95 % of VDD), low 15 % to 20 % of VDD
below VDD. Each input pin carries the base current of one npn13G2, a few
uA (section 5). The outputs swing at most 20 % of VDD, so they may drive
another npn13G2 base: the largest swing is a row of the specification.
`VBQ` is an analog bias: it must come from `bias_hbt`, whose diode
string the tail's base-emitter junction and emitter resistor complete.

## 3. Layout

The cell is a block (LEF CLASS BLOCK) of six rows and 42 sites, 60.48 by
30.24. The nine npn13G2 are the kit's fixed cell from `sg13g2_pr.gds`
(`tpl::kit_cell`), in one row over the bottom rail, mirrored about the
tail in the order Q9, Q6, Q4, Q3, Q7, Q1, Q2, Q5, Q8 at a pitch of 6.60:
the mirror swaps B and B_b, bs and bs_b, eu1 and eu2, Y and Y_b, so both
sides of every pair see the same wiring. At that pitch the kit cells'
pSD overlaps and their rings sit 0.30 apart; at 6.82 a gap of 0.12 in
pSD broke pSD.b, and one pSD over the whole row hid the collectors from
Magic. The resistors stand above them as 86 vertical rsil bars from
Magic's generator (`bar 0`, `vias 0`) at a pitch of 0.68 (0.70 for R3 and
its mirror R4, so that the fault's 0.51 wide R3 stays clean), joined in
series by Metal1 links at alternate ends into seven strings.

Only the bottom VSS rail carries the template's tap segments. The VSS
rails at 10.08, 20.16 and 30.24 and the VDD rails at 15.12 and 25.20 are
plain Metal1 across the bars, joined by Metal2 straps at both sides; no
VDD rail runs at 5.04, where it would cross the npn13G2 row. No device
sits in NWell, so the cell has no ntap and no NWell. ThickGateOx covers
only the strip along the tapped rail and ends on the block's sides: Magic
finds no npn13G2 under ThickGateOx (design review R17). `VBQ` enters on
the Metal3 track at y = 3.36 from the left edge; the inner nets el, Y,
Y_b, fc, eu1, eu2, bs, bs_b and et run on Metal3 tracks over the
npn13G2 row, with Y and Y_b both between el and fc so that they have
alike neighbours.

Each bar is a device to the extraction, and the kit's rsil model adds
its two heads, 9 ohm each at 0.5 um, to each: a resistor drawn as n bars
of total length l simulates as 7 ohm x l / 0.52 um + n x 18 ohm (0.52 um
being the model's effective width), against one head pair for the
single device of the schematic. The table gives the bars and the
resulting totals at 25 C (the rsil's 3100 ppm/K from the model's 27 C).

| Resistor | Bars | Drawn length | As drawn | As one device |
|---|---|---|---|---|
| R1, R2 | 3 (15.85, 15.86, 15.85) | 47.56 | 690 ohm | 654 ohm |
| R3 | 5 x 12.90 | 64.50 | 952 ohm | 881 ohm |
| R4 | 5 x 10.00 | 50.00 | 758 ohm | 687 ohm |
| R5, R6 | 28 (24 x 20.43, 4 x 20.42) | 572.00 | 8153 ohm | 7671 ohm |
| R7 | 14 (12 x 15.32, 2 x 15.33) | 214.50 | 3119 ohm | 2887 ohm |

The swing is the tail current times the load, and the tail current the
drop over R3, so it follows the ratio R1 / R3, which the bars lower by
2.4 % against the schematic's single devices; every row is judged on the
extracted netlist, and the tail study (section 4) on the schematic. The
extracted wiring capacitance is 312.6 fF in all (`signoff run
signoff/fulldiff.toml`, pex, commit dce69c3), most of it on the links between bars; the
table gives the signal nets.

| Net | Wiring capacitance |
|---|---|
| Y, Y_b | 8.36 fF, 8.41 fF |
| A, A_b | 6.53 fF, 6.52 fF |
| B, B_b | 0.55 fF, 0.56 fF |
| eu1, eu2 | 7.44 fF, 7.68 fF |
| bs, bs_b | 2.83 fF, 2.98 fF |
| el, et, fc | 7.69 fF, 3.20 fF, 14.46 fF |

## 4. Sizing

The sizes come from schematic probes with the kit's models and
`bias_hbt` in the loop (one-off ngspice runs, not kept), then from the
tail study below, and were checked on the extracted cell. Three things
bind: the swing window, the tail's Vce at 3.6 V and 125 C, and the
followers' Vce at 3.6 V and -40 C.

- The swing window. The rows ask for at least 15 % of VDD with 20 uA
  pushed into each output and at most 20 % with 20 uA drawn, at both
  corners. The swing is the drop over R3 times R1 / R3, and R1 / R3 is a
  ratio of one material, so it follows the drop alone. With the cell's
  first bias, whose drop fell 23 % from the typical to the slow corner,
  no R1 fitted both corners; with the current-summing reference of
  `bias_hbt` (its datasheet, section 1) the drop falls 13 % and, in share
  of VDD at 3.0 V against 3.3 V, about 4 %. R1 was then set so that the
  least and the largest swing keep alike margins: 16.16 % at the slow
  corner and 18.95 % at the typical one (section 5).
- The tail's Vce. The tail sits two VBE under VDD, so its Vce is largest
  at 3.6 V and 125 C; the drop over R3 is set from that case (design
  review R13): 1.331 V there at the slow process, against 1.4 V. A larger
  drop would push the tail further into saturation at the typical
  corner, where its forward VBC is already 0.39 V (`reports/hbt_vce.md`).
- The followers' Vce. With B low at 80 % of 3.6 V a follower's Vce is
  about VDD - 0.8 VDD + VBE less the drop over R4; R4 carries both
  followers' current, which does not depend on B, and its 0.41 V keeps
  the followers at 1.22 V at most (`reports/hbt_vce.md`).
- The bleed R7 (section 1) carries about 37 uA at the typical corner:
  its current flows through the idle pair into the output that is high,
  so it sets most of the droop (0.78 % of VDD at 10 fF with no load
  current) and takes 0.8 % of VDD from the swing.
- The followers' sinks carry about 0.3 mA each. Half that current (the
  study's fourth point) slowed the B path by 80 % and saved 30 % of the
  energy, a worse energy-delay product.

The tail study, `make tail-study` (`tcl/tail_study.tcl`), runs
`signoff sim` on the schematic with its resistors scaled (`-D
hbt_netlist=...`, `signoff/fulldiff.toml`), and lists for each point the
energy per 2.5 ns and the worst delay at 10 fF, their product, and every
row that the point misses. Each point keeps the drawn swing: R1, R3 and R7
scale together.
The table gives the study's points (`make tail-study`, commit 50f56a8):
energy in fJ per 2.5 ns and delay in ps at 10 fF with full inputs, their
product in fJ x ns. Tail currents are nominal, from the schematic's R3.

| Point | Tail | Each follower | Energy, delay, product, typical | Energy, delay, product, slow | Rows not met |
|---|---|---|---|---|---|
| R1, R3, R7 x 2 | 0.52 mA | 0.3 mA | 9990, 27.5, 275 | 5591, 47.1, 263 | `cml_xor2_hbt_swing_max` not measured (one run failed its operating point) |
| R1, R3, R7 x 4/3 | 0.77 mA | 0.3 mA | 11926, 20.5, 245 | 6544, 34.1, 223 | `cml_xor2_hbt_swing` not measured (two runs) |
| drawn | 1.03 mA | 0.3 mA | 13705, 17.7, 243 | 7388, 29.3, 217 | `cml_xor2_hbt_vce_hot` and `_vbe_reverse_hot` not measured (one run) |
| R4, R5, R6 x 2 | 1.03 mA | 0.15 mA | 11343, 33.8, 383 | 6075, 57.1, 347 | none |

Every row that was measured at every point is met. The unmeasured rows
are runs whose operating point KLU did not solve (design review H4); the
drawn cell's rows are all measured and met on its extracted netlist
(section 5). An earlier run of the same study with the sparse solver, on
the first drawn cell (0.77 mA) and the bias of commit afa057c, measured
every row at four points and found them all met, with the 1.03 mA point
again the least product (237 typical, 211 slow, against 245 and 223 at
0.77 mA). The product falls from 0.52 mA to 1.03 mA by 12 % (typical)
and 17 % (slow), more slowly at each step, while the tail's Vce at 3.6 V
and 125 C rises with the current; halving the followers' current costs
58 % more product. The drawn cell is the 1.03 mA point: the least
energy-delay product that meets every row.

## 5. Figures

The figures below were printed by signoff on the netlists that `signoff
extract` writes for `cml_xor2_hbt` and `bias_hbt`, at both corners of the
specification and at 3.6 V cold and hot (`signoff run
signoff/fulldiff.toml`, commit dce69c3; the same runs as `signoff sim
signoff/fulldiff.toml cml_xor2_hbt`). Swing and droop are in % of VDD,
the worst of the eight steps; delay in ps, the worst edge. Weak inputs
have their high at 95 % of VDD.

| Row | Condition of the worst value | Worst | Limit |
|---|---|---|---|
| `cml_xor2_hbt_swing`, 20 uA pushed in | slow, 30 fF, weak | 16.16 | at least 15 |
| `cml_xor2_hbt_swing_max`, 20 uA drawn | typical, 5 fF, input low 80 % | 18.95 | at most 20 |
| `cml_xor2_hbt_droop`, 20 uA drawn | slow, 30 fF, weak | 1.63 | at most 5 |
| `cml_xor2_hbt_delay`, 30 fF | slow, weak | 46.2 | at most 600 |
| `cml_xor2_hbt_vce` | typical, input low 80 % (Q5) | 1.200 V | at most 1.4 V |
| `cml_xor2_hbt_vce_cold`, 3.6 V, -40 C | slow process (Q5) | 1.295 V | at most 1.4 V |
| `cml_xor2_hbt_vce_hot`, 3.6 V, 125 C | slow process (Q7) | 1.331 V | at most 1.4 V |
| `cml_xor2_hbt_vbe_reverse` | slow, input low 80 % | -0.043 V | at most 1.0 V |
| `cml_xor2_hbt_vbe_reverse_cold` | typical process | -0.108 V | at most 1.0 V |
| `cml_xor2_hbt_vbe_reverse_hot` | typical process (Q2) | 0.082 V | at most 1.0 V |
| `cml_xor2_hbt_input_current` | slow, input low 80 % | 2.18 uA | at most 20 uA |

The swing's range over the rows' conditions is 16.16 to 18.10 with 20 uA
pushed in and 17.56 to 18.95 with 20 uA drawn; with no load current it is
18.51 typical and 16.85 slow. The next table gives the delay of each edge
with full inputs; the A edges and the B edges each agree within 8 %
across the senses of Y.

| Corner, load | A edges (4) | B edges (4) |
|---|---|---|
| typical, 10 fF | 11.9 to 12.5 | 19.0 to 19.9 |
| slow, 10 fF | 16.5 to 17.3 | 29.5 to 30.1 |
| typical, 30 fF | 19.6 to 20.8 | 27.3 to 28.3 |
| slow, 30 fF | 27.1 to 29.2 | 42.5 to 44.2 |

The table gives the printed figures, which gate nothing.

| Figure | Typical | Slow |
|---|---|---|
| Least swing at 30 fF against the 20 % target (`cml_xor2_hbt_swing_target`, missed) | 18.51 % | 16.85 % |
| Largest forward VBC, 5 fF (`cml_xor2_hbt_vbc`, missed) | 0.641 V (upper quad) | 0.518 V |
| Delay at 10 fF, full inputs | 19.9 ps | 30.1 ps |
| Energy per 2.5 ns at 10 fF, cell and bias (`cml_xor2_hbt_energy`) | 12896 fJ | 7032 fJ |
| of which the bias cell's | 768 fJ | 580 fJ |
| Energy-delay product at 10 fF | 257 fJ x ns | 212 fJ x ns |
| Standard deviation of the least swing, 20 mismatch samples, 30 fF, weak inputs | 0.44 % | |
| Area (signoff's figure) | 1870.3 um2 | |
| Area of the LEF's size, 60.48 x 30.24 | 1828.9 um2 | |

The Vce rows are met with the supply settled. The next table gives
Q7's largest Vce while VDD rises or dips, with the cell on its
`bias_hbt`, both on one VDD, A and B_b at VDD, A_b and B at 85 % of it,
and 10 fF on each output (one-off ngspice runs of both cells' extracted
netlists with KLU, commit e2d1f71; the fast corner is the fast process
with the best-case resistors, capacitors and HBT). A dip falls over
10 ns, stays 1 us and rises again over the time given. Three runs at
the fast corner, the 10 ns and 30 ns rises and the dip to 0 V, stopped
on a too small time step at a largest step of 1 ns, and ran through at
0.5 ns (0.2 ns for the 30 ns rise).

| VDD | Typical, 3.3 V, 25 C | Fast, 3.6 V, 125 C |
|---|---|---|
| rises from 0 V in 1 ns | 1.853 V | 2.365 V |
| rises from 0 V in 10 ns | 1.847 V | 2.338 V |
| rises from 0 V in 30 ns | 1.834 V | 2.282 V |
| rises from 0 V in 100 ns | 1.356 V | 1.278 V |
| rises from 0 V in 300 ns | 0.939 V | 1.241 V |
| rises from 0 V in 1 us | 0.713 V | 1.241 V |
| dips to 0 V, rises in 10 ns | 1.800 V | 2.305 V |
| dips to 0.8 V, rises in 10 ns | 1.614 V | 2.058 V |
| dips to 1.6 V, rises in 10 ns | 1.432 V | 1.808 V |
| dips to 0 V, 0.8 V or 1.6 V, rises in 1 us | 0.713 V | 1.241 V |

Settled, Q7 holds 0.713 V and 1.241 V at these two conditions. A rise
within tens of nanoseconds takes Q7 past 1.4 V before `bias_hbt` starts;
the rise of at least 1 us that section 1 asks for keeps it at its
settled value. No row runs a moving supply.

Every npn13G2 at every breakdown condition is in `reports/hbt_vce.md`
(`fulldiff breakdown`, commit 3db1f32): the worst Vce is the tail's,
1.331 V at the slow process, 3.6 V and 125 C; the worst reverse VBE
0.082 V, on the upper quad at the typical process, 3.6 V and 125 C; the
worst forward VBC 0.743 V, on the upper quad at the typical process,
3.6 V and -40 C, against the printed 0.3 V. The swing, the energy and
each device's Vce were compared with a hand calculation once
(`doc/measurements.md`, section 4.4). The energy does not depend on the
load: the cell draws its tail and its followers' current throughout.
The swing is a fixed voltage, so in share of VDD it falls at 3.6 V, where
no swing row runs (design review H5). A `bias_hbt` serves one tail
(its datasheet); its share above is the whole bias cell's.

## 6. Sign-off

signoff's drc, lvs, pex, lef, original and logic checks pass for the
cell, and its eleven rows hold at both corners, with full and weak
inputs, 20 uA drawn from and pushed into each output, and at 3.6 V cold
and hot. The logic check runs with `bias_hbt` as the fixture that drives
`VBQ` (`signoff/fulldiff.toml`), so the bias that is signed off with the
cell is the one that the comparison uses. The planted fault
`hbt_tail_width` (`tests/faults/hbt_tail_width.patch`: R3 drawn 0.51 um
wide, 2 % past the schematic) is caught by lvs. The cell has no Liberty:
it is a block, and its rows are judged by the bench. The printed rows
`cml_xor2_hbt_swing_target` and `cml_xor2_hbt_vbc` are missed: a 20 %
swing at the slow corner would break the 20 % largest swing at the
typical one, and an upper quad driven unshifted sits with its base over
its collector by the output swing (the fulldiff architecture, section
3).
