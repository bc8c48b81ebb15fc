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
  its emitter resistor R3 drops about 0.9 V at the typical corner, set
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
| R1, R2 | rsil | L 60 (840 ohm) | loads: VDD to Y, Y_b |
| R3 | rsil | L 86 (1.2 kohm) | tail degeneration: et to VSS |
| R4 | rsil | L 50 (700 ohm) | followers' collector: VDD to fc |
| R5, R6 | rsil | L 572 (8 kohm) | follower sinks: bs, bs_b to VSS |
| R7 | rsil | L 286 (4 kohm) | bleed: eu1 to eu2 |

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
its two heads, about 18 ohm, to each: a resistor drawn as n bars of
total length l simulates higher than one device of that l. The table
gives the extracted totals (`signoff extract signoff/fulldiff.toml
cml_xor2_hbt`, commit 2b9eeb3; resistance from ngspice with the kit's
typical models at 27 C).

| Resistor | Bars | Drawn length | Extracted | Schematic |
|---|---|---|---|---|
| R1, R2 | 3 | 60.00 | 862 ohm | 826 ohm |
| R3 | 5 | 86.00 | 1248 ohm | 1176 ohm |
| R4 | 5 | 50.00 | 763 ohm | 691 ohm |
| R5, R6 | 28 | 572.00 | 8204 ohm | 7718 ohm |
| R7 | 14 | 286.00 | 4102 ohm | 3868 ohm |

The swing is the tail current times the load, and the tail current the
drop over R3, so it follows the ratio R1 / R3, which the bars lower by
1.6 % against the schematic; every row is judged on the extracted
netlist. The extracted wiring capacitance is 327.6 fF in all, most of it
on the links between bars; the table gives the signal nets.

| Net | Wiring capacitance |
|---|---|
| Y, Y_b | 8.04 fF, 8.09 fF |
| A, A_b | 6.52 fF, 6.52 fF |
| B, B_b | 0.55 fF, 0.56 fF |
