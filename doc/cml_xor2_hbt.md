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
signoff/fulldiff.toml`, pex), most of it on the links between bars; the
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
