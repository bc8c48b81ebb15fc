# bias_hbt

Datasheet of the bias cell of the `fulldiff_hv` library: one reference
current, the sum of a PTAT part (the VBE difference of npn13G2 at two
current densities across a resistor) and a CTAT part (a VBE across a
resistor), every resistor rppd, gives `VBN` for the nMOS tails of
`mcml_xor2_hv` and `VBQ` for the npn13G2 tail of `cml_xor2_hbt`. It is
drawn as a block of four rows, with thick-oxide MOS under ThickGateOx and
the npn13G2 and resistors outside it. Schematic `xschem/bias_hbt.sch`,
layout `layout/bias_hbt.tcl`, bench `bench/bias.sp`, Verilog
`verilog/bias_hbt.v` (ports only). Lengths are in um.

## 1. Design

The HBT rival's tail hangs on `VBQ` with rsil degeneration: its current is
the degeneration drop, VBQ - VBE(tail), over that rsil, and its swing is
that current times its rsil loads, so the swing follows the drop alone
(design review R4). The cell's first reference, VBE(Q1) over an rppd
string, fell with temperature, and the drop it gave fell 23 % from the
typical to the slow corner in a probe of `cml_xor2_hbt`: no load holds the
swing between 15 % and 20 % of VDD at both corners across such a fall,
and at 3.6 V and 125 C the tail, two VBE under VDD, passed 1.4 V of Vce.
The drop must therefore hold over temperature. The MCML tail on `VBN` must
still fall at the slow corner, where `mcml_xor2_hv`'s droop with weak
inputs rises with its current towards the 5 % limit. A loop of rppd and
rhigh held the temperature as well, but made the drop depend on the ratio
of two resistor materials whose spreads are unrelated, 4.9 % (sigma) over
the kit's statistical model; every resistor here is rppd, so the ratios
that set the drop are of one material.

The reference is a self-biased loop. The pMOS mirror M1 and M2 gives two
equal currents; M5, diode-connected, carries one of them down to node a,
and M6, with its gate on M5's, carries the other down to node b. M5 and
M6 are alike and carry the same current, so a and b sit at one voltage.
Node a holds the diode-connected npn13G2 Q1 and the rppd Rca to VSS; node
b holds Rcb, alike to Rca, and Rp in series with eight diode-connected
npn13G2 in parallel, Q3 to Q10, at node p. With equal voltages on equal
resistors the two resistors carry the same current, V(a) / Rc, which falls
with temperature (CTAT); the rest of each branch's current is then the
same in Q1 as in the eight diodes together, so Rp holds the difference of
their VBE at current densities of 8 to 1, and each branch carries

    I = VT ln 8 / Rp + VBE(Q1) / Rc

whose first term rises with temperature (PTAT). At the typical corner the
terms are 5.0 uA and 18.2 uA (operating point of the extracted cell,
`doc/measurements.md`, section 4.3).

M3 copies the reference into the diode-connected nMOS M7, whose gate is
`VBN`: an nMOS tail of the same length and finger width mirrors it
(`mcml_xor2_hv`'s tail is 12 fingers of 2 um, 6 times M7, its follower
sinks 4 fingers each). M7's W/L of 4 keeps the tail's saturation voltage
near 0.3 V at the slow corner. M4 copies it into the diode-connected
npn13G2 Q2 over the rppd string R5 to R9, whose top is `VBQ`: VBQ =
VBE(Q2) + I x R5-9, and the string's drop is (R5-9 / Rc) VBE(Q1) +
(R5-9 / Rp) VT ln 8, ratios of rppd only. The tail of `cml_xor2_hbt`,
Q7 over R3, 952 ohm of rsil as drawn, hangs on it (the fulldiff
architecture, section 3, and design review R13): with the supply
settled it carries 927 uA at the typical corner and 528 uA at the slow
one (one-off ngspice runs of both cells' extracted netlists, commit
e2d1f71). The HBT currents and drops of section 5 are those of the
bench's replica, an npn13G2 over 1.6 kohm (section 4), not of that
tail.

The loop has two states besides its working point. At zero current every
device is off. At low currents every npn13G2 is off as well, so both
branches are equal rppd and the loop's gain is 1: a loop left there drifts
at a rate, and in a direction, that the mismatch of M5 and M6 sets, and
may settle there. The start-up leaves both. While the loop is off, the
long pMOS M8, its gate on vn, pulls node s up, and M10 pulls the mirror's
gate vp down to node a, which starts every branch. Once the loop conducts,
M9, whose gate is on vn and source on a, sees M5's VGS and pulls s down to
a, so M10 is off. M8's current then flows through M9 into branch a for
good, 0.33 uA at the typical corner: at every current at which the diodes
are off it lifts a above b by that current times Rc, about 13 mV, which
drives the loop towards its working point against the offset of M5 and
M6, and at the working point it moves the reference by +0.5 % to +2 %
over the conditions of section 5 (schematic probe against a start-up that
leaves no current in the loop). With the start-up of the cell's first
form, its sources on VSS and M8's gate on VSS, the loop left the start-up
at about 1.7 uA: of 40 mismatch samples at the typical corner, 14 stopped
the bench as not started and 4 more were still 45 % under their working
point when it read them (schematic probe with the kit's mismatch
models).

The table lists the devices, as in the schematic; widths are totals.

| Device | Type | W | L | Fingers | Drain (collector), gate (base), source (emitter) |
|---|---|---|---|---|---|
| M1, M2, M3, M4 | sg13_hv_pmos | 4.0 | 2.0 | 2 | mirror: vp (diode), vn, VBN, VBQ; vp; VDD |
| M5 | sg13_hv_nmos | 4.0 | 2.0 | 2 | vn; vn; a |
| M6 | sg13_hv_nmos | 4.0 | 2.0 | 2 | vp; vn; b |
| M7 | sg13_hv_nmos | 4.0 | 1.0 | 2 | VBN; VBN; VSS |
| M8 | sg13_hv_pmos | 0.5 | 10.0 | 1 | start-up: s; vn; VDD |
| M9 | sg13_hv_nmos | 1.0 | 0.6 | 1 | start-up: s; vn; a |
| M10 | sg13_hv_nmos | 0.5 | 0.6 | 1 | start-up: vp; s; a |
| Q1 | npn13G2 | | | 1 emitter | a; a; VSS |
| Q2 | npn13G2 | | | 1 emitter | VBQ; VBQ; e2 |
| Q3 to Q10 | npn13G2 | | | 1 emitter each | p; p; VSS |
| Rca1 to Rca4 | rppd | 0.5 | 18.98 each | | Rca: a to VSS in series, 75.92 |
| Rcb1 to Rcb4 | rppd | 0.5 | 18.98 each | | Rcb: b to VSS in series, 75.92 |
| Rp | rppd | 0.5 | 21.2 | | b to p |
| R5 to R9 | rppd | 0.5 | 18.0 each | | e2 to VSS in series, 90.0 |

The lengths are those of a schematic probe, 75.9 for Rca and Rcb, 21.2
for Rp and four bars of 22.5 for the string, drawn in bars that fit the
block: Rca and Rcb within 0.03 % of the probe, the string and Rp equal to
it. The schematic draws each bar, so that it simulates the heads (70 ohm
each) that the layout has.

Every npn13G2 is diode-connected, so each one's Vce is its VBE and its
reverse VBE is negative while it conducts: the cell keeps every npn13G2
far inside the kit's BVCEO (1.4 V) and BVEBO (1.0 V) at every corner of
the specification (section 5). The loop's devices are 2 um long; the
current still moves with the supply, because the PTAT term rests on a
VBE difference of about 55 mV, which the drain voltages of the mirror
shift: at the typical corner and 25 C the MCML replica tail carries
134.4, 137.8 and 140.8 uA at 3.0, 3.3 and 3.6 V, 4.7 % over the I/O
supply's range (`signoff sim signoff/fulldiff.toml bias --corner
typ_3p3V_25C --at vdd=3.0,3.3,3.6`, commit afa057c); the loop alone,
without the start-up's current, gave 3.4 % in a schematic probe, and the
cell's first form 0.9 %.

`VBQ` is high-impedance: the string of 46 kohm sits under it. One more HBT
tail's base current, 1.2 to 1.8 uA, lowers the replica's degeneration
drop by 52 to 77 mV at the typical corner and by 55 to 83 mV at the slow
one (one-off runs of `bench/bias.sp` with a DC sink on `VBQ`, commit
afa057c), 6 % to 10 % of the drop. One `bias_hbt` therefore serves one
HBT tail: its fan-out on `VBQ` is one tail. `VBN` drives gates only.

## 2. Pins

The table lists the ports in the order of the schematic and the LEF.

| Port | Direction | Layer | Use |
|---|---|---|---|
| `VBN` | output | Metal3, track at y = 2.52 | bias of nMOS tails: the gate of M7 |
| `VBQ` | output | Metal3, track at y = 3.36 | bias of one npn13G2 tail: the base of Q2 |
| `VDD` | inout | Metal1 rail at y = 5.04, over the MOS part | supply |
| `VSS` | inout | Metal1 rails at y = 0 and 20.16, full width, and at 10.08 over the MOS part | ground, joined inside |

`VBN` and `VBQ` are analog outputs: they load nothing but the gates and
bases of the tails that mirror them, and `VBQ` takes one tail (section 1).
The Verilog view declares the ports and drives nothing.

## 3. Layout

The cell is a block (LEF CLASS BLOCK) of four rows and 38 sites, 54.72 by
20.16. The kit's npn13G2 cell is 6.70 by 7.11 with its substrate ring, so
a 3 x 3 array of them is 19.1 high even with shared rings: two rows
(10.08) cannot hold it, however wide, and folding the resistors into the
lower row's empty nMOS band would not make room for it either. The block
therefore has four rows, and is 3 sites narrower than the cell's first
form (41 sites by two rows). The drawing below sketches the floor
plan.

    y 20.16 +-----------------+-------------------------------+---------+
            | Rca, Rcb and Rp |   Q8      Q9      Q10         |         |
            | stack, 9 bars   |                               |  R5 to  |
    y 10.08 +-----------------+   Q6      Q1      Q7          |  R9,    |
            | MOS, upper row  |                               | upright |
            | MOS, lower row  |   Q3      Q4      Q5      Q2  |         |
    y 0     +-----------------+-------------------------------+---------+
            x 0           23.04                           47.75     54.72

The left 16 sites (23.04) of the lower two rows hold every MOS as in the
cell's first form, with the row template's rails and tap segments on each
row boundary and ThickGateOx over them only, ending on the site boundary
at x = 23.04 (TGO.b): Magic finds no npn13G2 under ThickGateOx (design
review R17). The lower row holds the mirror pMOS in the order M3, M1, M2,
M4 on one gate bar, the matched M1 and M2 in the middle; the upper row
holds M8 under the VDD rail and M7, M10, M9, M5 and M6 under the VSS rail
at y = 10.08, M9, M5 and M6 on one gate bar, which M8's gate joins in
poly; M7's two fingers have a gate bar of their own, and its drain column
sits over M3's. M9's and M10's sources join in Metal1 and go down to the
Metal2 bus of a. One NWell covers both pMOS rows: Magic puts nBuLay under
every NWell, and two nBuLay regions need 1.5 um between them (NBL.b). The
lower row's nMOS band stays empty.

Above the MOS part lies the CTAT and PTAT stack, nine rppd bars laid flat
with their left ends aligned, lowest first Rca1, Rcb1, Rcb2, Rca2, Rca3,
Rcb3, Rcb4, Rca4 and Rp: Rca and Rcb interleave as A B B A A B B A, so
their centroids coincide, and bars of one resistor that are not
neighbours join over the other's heads in Metal2. Their terminals a, b and
VSS are at the right ends, where a and b go down in Metal2 to the buses
of M5 and M6 and VSS goes right to a Metal1 strap at x = 23.65 that joins
the three VSS rails. Node p leaves Rp's left end in Metal2 over the stack
and drops into the array's upper row.

The right part holds the ten npn13G2, the kit's fixed cell from
`sg13g2_pr.gds` read after `gds readonly true` (`tpl::kit_cell`), all in
one orientation: Q1 in the middle of a 3 x 3 array of pitch 5.80 by 6.21,
at which neighbours share their substrate rings, with Q3 to Q10 around it
(a common centroid), and Q2 beside the array's lower right cell. Each
device's collector and base join on its right in Metal1; the array's
upper and lower rows and its outer columns join all eight at p, and Q1's
a leaves in Metal3 to the a riser. Each column's emitters share a Metal2
strap from the lowest to the highest VSS rail. The string R5 to R9 stands
upright right of Q2, five bars with their ends joined in turn, R5's lower
end on Q2's emitter and R9's upper end on the VSS rail.

This Magic writes no EXTBlock (111/0) for an rppd from the kit's cifout
rule, and an rppd without it is no device to lvs, so the layout gives
EXTBlock as a Magic mask hint, one rectangle over each stack; two
rectangles over one stack, one a string, broke EXTB.b.

## 4. Bench

`bench/bias.sp` (`doc/measurements.md`, section 3.2) ramps VDD from 0
over 1 us, so the loop must start through M8 to M10, and loads `VBN` with
a replica of `mcml_xor2_hv`'s tail (design 140 uA) and `VBQ` with a
replica of the HBT tail, an npn13G2 over 1.6 kohm of rsil (design
500 uA). It prints the largest Vce and reverse VBE of Q1, Q2 and Q3 to
Q10 over the whole transient (one figure each, `vce_q3_v` and
`vbe_reverse_q3_v`, for the eight, which share their nets) and the
replica currents; a replica under half its
design value stops the run, so a cell that does not start fails its rows.

## 5. Figures

The figures below were printed by signoff on the netlist that `signoff
extract` writes, at both corners of the specification and at the I/O fast
corner's 3.6 V, cold and hot, with each corner's process
(`signoff run signoff/fulldiff.toml`, commit afa057c; the same runs as
`signoff sim signoff/fulldiff.toml bias`).

| Corner, supply, temperature | Vce, largest | Reverse VBE, largest | VBN | VBQ | MCML tail | HBT replica, 1.6 kohm |
|---|---|---|---|---|---|---|
| typical, 3.3 V, 25 C | 0.751 V | 0.000 V | 0.934 V | 1.786 V | 137.8 uA | 596.0 uA |
| slow, 3.0 V, 125 C | 0.637 V | 0.000 V | 0.940 V | 1.566 V | 114.7 uA | 345.4 uA |
| typical process, 3.6 V, -40 C | 0.822 V | 0.000 V | 0.945 V | 1.922 V | 145.8 uA | 804.1 uA |
| slow process, 3.6 V, -40 C | 0.826 V | 0.000 V | 0.983 V | 1.906 V | 132.1 uA | 690.6 uA |
| typical process, 3.6 V, 125 C | 0.632 V | 0.000 V | 0.915 V | 1.633 V | 132.1 uA | 428.2 uA |
| slow process, 3.6 V, 125 C | 0.638 V | 0.000 V | 0.949 V | 1.613 V | 120.3 uA | 364.4 uA |

The largest Vce is Q2's at every condition; at the typical corner Q1 has
0.713 V and Q3 to Q10 0.656 V. The rows `bias_vce`, `bias_vce_cold` and
`bias_vce_hot` hold Vce to 1.4 V, and `bias_vbe_reverse`, `_cold` and
`_hot` reverse VBE to 1.0 V: every one is met with over 0.5 V to spare.
The largest reverse VBE is that of the first instant of the ramp, when
the junctions are at 0 V; once the devices conduct it is -VBE. The Vce
rows also hold through the start-up.

The start-up brought the loop to its working point in every run: the six
conditions above, 20 mismatch samples at the typical corner (`signoff sim
signoff/fulldiff.toml bias --samples 20`, commit afa057c: MCML tail 131.9
to 139.6 uA, sigma 2.5 uA; HBT replica 564 to 614 uA), and 300 one-off
runs of the bench on the same extracted netlist, 50 mismatch samples
(seeds 1 to 50) at each of the six conditions, in which the MCML tail
stayed between 105.9 and 154.3 uA and M10's gate ended within 10 mV of
its source.

The printed row `bias_current` holds a replica's current within 20 % of
its design value; the greatest deviation is 30.9 %, the 1.6 kohm HBT
replica at the slow corner, and the row is printed as missed. The
replica's degeneration drop, the voltage across its rsil, was read in
one-off runs of the bench (commit afa057c) and of the cell's first form
(commit 8717176); the table gives it.

| Condition | Drop, this cell | Drop, first form |
|---|---|---|
| typical, 3.3 V, 25 C | 0.933 V (28.3 % of VDD) | 0.780 V (23.6 %) |
| slow, 3.0 V, 125 C | 0.812 V (27.1 % of VDD) | 0.614 V (20.5 %) |
| typical process, 3.6 V, 125 C | 0.883 V | 0.629 V |
| slow process, 3.6 V, 125 C | 0.857 V | 0.621 V |

The drop falls 13.0 % from the typical to the slow corner, against 21.3 %
before, and 4.3 % in share of VDD, against 13.5 %; an HBT rival with rsil
loads, whose swing follows the drop, moves as much in share of VDD. What
remains is the string's share of VBE(Q1) and VBE(Q2) - VBE(tail), both
falling when hot. On the schematic of `cml_xor2_hbt` at that commit,
before it was drawn, every binding row of its bench held with this cell
(`signoff sim signoff/fulldiff.toml cml_xor2_hbt --schematic`, commit
afa057c): least swing 16.2 %, largest 19.0 %, and the tail's Vce
1.274 V at 3.6 V and 125 C; with the first form (commit 8717176) the
least swing was 11.9 % and that Vce 1.510 V.
The MCML tail moves by -18 % to +4 % from its 140 uA. The cell draws
93.0 uA from VDD at the typical corner (767.5 fJ per 2.5 ns), four
branches of the reference and M8's 0.33 uA.

The Vce of the devices and the reference's terms were compared with the
node voltages of a DC operating point once (`doc/measurements.md`,
section 4.3).

## 6. Sign-off

signoff's drc, lvs, pex, lef and original checks pass for the cell, and
its rows `bias_vce`, `bias_vce_cold`, `bias_vce_hot`, `bias_vbe_reverse`,
`bias_vbe_reverse_cold` and `bias_vbe_reverse_hot` hold. The cell has no
logic: in `signoff/fulldiff.toml` it names `bench = "bias"` with its
reason, and that bench's binding rows stand in for the logic check. The
bench lists `vbe_reverse_max_v` in `as_printed`, since a conducting
npn13G2's reverse VBE is negative or zero and signoff would otherwise
fail a lone maximum met only by being negative.
