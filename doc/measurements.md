# fulldiff_hv measurements

Definitions of the figures that the benches of the `fulldiff_hv` library
print and that the sign-off rows of `signoff/fulldiff.limits.toml` bind.
The supply is VDD = 3.3 V at the typical corner, the clock 400 MHz (period
2.5 ns), and each cell is driven through the four input pairs (A B) = 00,
01, 10, 11 after a warm-up period.

## 1. Output of a bench

A bench is a plain ngspice deck under `bench/`. It prints each figure on a
line of its own, `name = value`, with one space each side of `=`; the name
carries the unit (`swing_pct_min`, `delay_ps_max`, `energy_fj`). When a
measurement fails, the bench prints a line `bench error: ...`, prints no
figure and exits with status 1; it sets that status itself because ngspice
exits 0 after a failed `.meas`. `tcl/bench.tcl` reads the figure lines
(`bench::read_figures`) and runs a deck (`bench::run_deck`).

## 2. Figures

The table lists each figure, its unit, the name the benches print and the
section that defines it.

| Figure | Unit | Printed as | Section |
|---|---|---|---|
| Swing | % of VDD | `swing_pct_min`, per pair `swing_pct_00` ... | 2.1 |
| Largest swing | % of VDD | `swing_pct_max` | 2.2 |
| Droop | % of VDD | `droop_pct_max`, per pair `droop_pct_00` ... | 2.3 |
| Delay | ps | `delay_ps_max`, per pair `delay_ps_00` ... | 2.4 |
| Energy | fJ | `energy_fj`, clock share `energy_clk_fj` | 2.5 |
| Vce | V | `vce_max_v` | 2.6 |
| Reverse VBE | V | `vbe_reverse_max_v` | 2.7 |
| Input current | uA | `iin_max_ua` | 2.8 |
| Duty-cycle distortion | ps | `dcd_ps` | 2.9 |

The names of sections 2.6 to 2.9 are those of the specification's rows;
their benches do not exist yet (section 3).

### 2.1 Swing

VDD minus the output that must be low, single-ended, in % of VDD, read at
the end of evaluation. For DyCML cells the instant is 10 ps before CLK
starts to fall; for the static rivals (MCML, CML) it is the settled level
of the pair. The bench prints the figure per pair and the least over the
four pairs, `swing_pct_min`.

### 2.2 Largest swing

The same figure as in 2.1, the greatest over the four input pairs, taken at
the lightest load (`cl` = 5 fF in the specification). It bounds the input
level of the next stage, which for some cells is an npn13G2 base.

### 2.3 Droop

VDD minus the output that must be high, at the instant of 2.1, in % of VDD.
The bench prints it per pair and the greatest over the four pairs,
`droop_pct_max`. A swing read alone passes a collapsed differential; the
droop row catches it.

### 2.4 Delay

For DyCML cells, from CLK rising through 50 % of VDD to the differential
output |Y - Y_b| reaching half of its value at the instant of 2.1. Each
pair is one evaluation edge; `delay_ps_max` is the greatest over the four
pairs. For the static rivals, from the crossing of the input differential
to the crossing of the output differential, with tpHL and tpLH reported
apart and `delay_ps_max` the greatest of both over the pairs.

### 2.5 Energy

Charge drawn from every supply over one 2.5 ns period times that supply's
voltage, mean over the four input pairs, in fJ. The bias cell's share is
shown apart; for DyCML, which has no bias cell, the clock's share is shown
apart as `energy_clk_fj`. For a DyCML cell the period runs from the start of
an evaluation to the start of the next, so that it holds the precharge that
restores the outputs.

### 2.6 Vce

The largest V(c) - V(e) over the whole transient, for each npn13G2 of the
cell, at each corner, in V. The row takes the greatest over the devices.

### 2.7 Reverse VBE

The largest V(e) - V(b) over the whole transient, for each npn13G2 of the
cell, at each corner, in V.

### 2.8 Input current

The largest DC current through any input source over the four input pairs,
into or out of the pin, in uA.

### 2.9 Duty-cycle distortion

For the converters: the difference between the output's high and low times
minus the same difference at the input, over one 400 MHz period, in ps.

## 3. Benches

The table lists the benches that exist now: `bench/dycml_xor2.sp`, which
signoff runs for the rows of `dycml_xor2_hv`, and `bench/c1_charge.sp`,
which instantiates no cell and is run by `make c1-charge`. The benches of
the other cells come with their cells, and their rows stand in
`signoff/pending` until then.

| Bench file | Cell | Figures it prints |
|---|---|---|
| `bench/dycml_xor2.sp` | `dycml_xor2_hv` | `swing_pct_00` `_01` `_10` `_11`, `droop_pct_00` ... `_11`, `delay_ps_00` ... `_11`, `swing_pct_min`, `swing_pct_max`, `droop_pct_max`, `delay_ps_max`, `energy_fj`, `energy_clk_fj` |
| `bench/c1_charge.sp` | C1 of `dycml_xor2_hv` alone, both orientations | `q_gate_fc_1p6` ... `_2p4`, `c_gate_ff_*`, `q_chan_fc_*`, `c_chan_ff_*`, and the 10 fF reference `q_ref_fc_*`, `c_ref_ff_*` |

Every bench of a cell takes the common parameters of the table below,
each as a `.param` line of its Parameters section.

| Parameter | Meaning | Default |
|---|---|---|
| `cl` | load capacitance on each output | 10f |
| `in_hi` | input high, share of VDD | 1.0 |
| `in_lo` | input low, share of VDD | 0.85 |
| `iload` | DC current drawn from each output to VSS, negative when pushed in | 0 |

ngspice keeps the last `.param` of a name without a warning. signoff
writes its values after the deck as well as before it, so they hold; a
line added only ahead of the bench's own is lost, and `bench::substitute`
refuses a header that sets a name the deck sets.

`bench/dycml_xor2.sp` takes the energy of section 2.5 from its VDD and
CLK sources. For VDD, a constant source, it integrates -v * i, which is
VDD times the charge drawn. For CLK it counts only the charge that the
clock source delivers, times VDD: an integral of -v * i would hand back on
the falling edge the energy that the rising edge put into a capacitive
clock pin, and print about 2 fJ for a 100 fF clock load where section 2.5
gives 1089 fJ (`tests/cases/dycml_xor2/clock_load.sp`, test 4.6b).

The deck is a `.control` section rather than `.meas` lines alone: the
delay's end point is half of a value measured in the same run, which a
`.meas` line cannot take as its `val`. It sets `num_threads = 1` and
steps of up to 5 ps; against 1 ps steps that moved swing and delay by
under 0.1 % and the clock's energy by 1 %, at 3.0 s a run on one thread
instead of 10 s (one-off timing on the typical corner, 10 fF).

## 4. Checks against a second source

Each figure of `bench/dycml_xor2.sp` was compared once, on the extracted
`dycml_xor2_hv` at the typical corner with 10 fF loads and full inputs,
with a second source. The run is signoff's own deck of that point
(`signoff sim signoff/fulldiff.toml dycml_xor2 --corner typ_3p3V_25C`,
folder `typ_3p3V_25C_cl_10f`), run again with `wrdata` of v(CLK), v(Y)
and v(Y_b) and a print of v(xdut.vgnd) at the end of each evaluation;
these one-off runs are not kept as tests. The layout and deck are those
of commit 6b5667e for section 4.1 (1 ps steps) and of commit ab7bc7b for
the deck's figures of section 4.2 (5 ps steps).

### 4.1 Delay and swing from the waveform

An awk script read the written waveform, found CLK crossing 1.65 V after
each evaluation start, |Y - Y_b| at 10 ps before CLK falls, and the time
at which |Y - Y_b| first reaches half of it, by linear interpolation
between points; it shares no code with the deck. The table compares it
with the deck (run with 1 ps steps).

| Pair | CLK at 50 % (ns) | abs(Y - Y_b) at end (V) | Delay, waveform (ps) | Delay, deck (ps) |
|---|---|---|---|---|
| 00 | 3.7750 | 1.2934 | 168.56 | 168.563 |
| 01 | 6.2750 | 1.3193 | 163.17 | 163.168 |
| 10 | 8.7750 | 1.3142 | 162.01 | 162.015 |
| 11 | 11.2750 | 1.3034 | 165.58 | 165.580 |

The deck's swing and droop of pair 00 (39.32 % and 0.13 % of 3.3 V) give
a low output of 2.002 V and a high one of 3.296 V, a difference of
1.293 V, as the waveform's 1.2934 V. A swapped edge (CLK falling) or the
full instead of the half value would move the delay by hundreds of ps.

### 4.2 Energy

The thesis's energy per evaluation, VDD x Vswing x CL (*Dynamic
Current-Mode Digital Circuits*, equation 3.30), counts only the charge of
the output. In this cell every charge that leaves an output or an inner
node at evaluation ends on the virtual ground, which the discharge device
empties during precharge, and all of it was drawn from VDD. The hand
values below use the extraction's wiring capacitance and the charge of C1
from `bench/c1_charge.sp` (`make c1-charge`).

| Term | Hand value | Deck |
|---|---|---|
| Output only: 3.3 V x 1.298 V (39.33 %) x 10 fF, part of the next line | 42.8 fJ | |
| C1 and vgnd: 3.3 V x (Q_C1(1.99 V) = 50.0 fC + 4.0 fF x 1.99 V) | 191 fJ | |
| clk_b node: (0.6 um2 of gate x 4.6 fF/um2 + 1.0 fF of wiring + 1.2 fF of drains) x 3.3 V x 3.3 V | 53 fJ | |
| VDD share (C1 and vgnd, clk_b) | 244 fJ | 300.8 fJ |
| Clock: (8.0 um2 of gate x 4.6 fF/um2 + 5.9 fF of wiring) x 3.3 V x 3.3 V | 454 fJ | 330.7 fJ |
| Total | 698 fJ | 631.5 fJ |

The total agrees within 11 %, the VDD share within 19 % and the clock's
within 27 %; a factor of 2 in either share would be far outside. The hand
clock value is an upper bound: it takes the whole gate area at the full
oxide capacitance (4.6 fF/um2, the slope of Q_C1 between 2.2 V and 2.4 V),
which the precharge pMOS reach only in inversion. The output-only term of
the thesis is 14 % of the VDD share here, because C1 (25 fF) is larger
than the load and the virtual ground ends near 2 V (the fulldiff
architecture, section 7; design review finding R2).

## 5. Tests of the measuring code

`tests/bench.test` tests the measuring and worst-case picking of the
benches and `tcl/bench.tcl`; `tests/all.tcl` runs it with the other test
files. Sections 1 and 2 of the file test `bench::read_figures` and
`bench::substitute` on small strings, section 3 runs `bench::run_deck` on
small decks of its own (figures read, a figure missing or not a number, a
`bench error:` line, ngspice not on PATH, a run folder not empty, the time
limit). Section 4 runs `bench/dycml_xor2.sp` with its `Xdut` line replaced
by a stand-in from `tests/cases/dycml_xor2/`, in which PWL sources drive Y
and Y_b and no kit model is loaded; each case file holds its hand values.

The table lists the stand-ins and what their tests compare.

| Case file | Stand-in | Checked |
|---|---|---|
| `nominal.sp` | four pairs with distinct swing, droop and ramp | all 18 figures against hand values; energy 0, as no load draws from VDD or CLK |
| `swapped.sp` | `nominal.sp` with Y and Y_b exchanged | the wrong output low reads as a swing of 1 to 4 % |
| `swing_14p9.sp` | swing of 14.9 % in pair 10 only | `swing_pct_min` = 14.9, under 15 |
| `ascending.sp` | swing, droop and delay rising from 00 to 11 | least swing in the first pair, the other picks in the last |
| `descending.sp` | the same falling | least swing in the last pair, the other picks in the first |
| `energy.sp` | current steps on VDD, current pulses on CLK | `energy_fj` 2887.376, `energy_clk_fj` 825.0 |
| `stuck.sp` | both outputs at VDD in pair 10 | the bench error of pair 10 ends the run |
| `garbled_dropped.sp` | a resistor line without a value | ngspice's warning fails the run |
| `garbled_stopped.sp` | a capacitor value written as a word | exit status 1 fails the run |
| `clock_load.sp` | 100 fF on CLK | `energy_clk_fj` within 0.5 % of 1089 fJ (test 4.6b) |

A stand-in file that does not exist fails its test too. The tolerances are
0.02 % of VDD, 0.5 ps and 0.1 fJ: a factor of 2, a swapped sense or a
delay taken from another point of the CLK edge (25 ps away) is far outside.
