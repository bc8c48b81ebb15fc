# fulldiff_hv measurements

Definitions of the figures that the benches of the `fulldiff_hv` library
print and that the sign-off rows of `signoff/fulldiff.limits.toml` bind.
The supply is VDD = 3.3 V at the typical corner, the clock 400 MHz (period
2.5 ns), and each XOR cell is driven through the four input pairs (A B) =
00, 01, 10, 11 after a warm-up period; the converter `diff2cmos_hv` holds
each input state, then takes a 400 MHz square wave (section 3.4).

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
| Delay | ps | `delay_ps_max`, per pair `delay_ps_00` ...; static rivals also `delay_lh_ps_max`, `delay_hl_ps_max`; converter per edge `delay_lh_ps`, `delay_hl_ps` | 2.4 |
| Energy | fJ | `energy_fj`, clock share `energy_clk_fj`, bias share `energy_bias_fj` | 2.5 |
| Vce | V | `vce_max_v`, per device `vce_max_v_q1` ... | 2.6 |
| Reverse VBE | V | `vbe_reverse_max_v`, per device `vbe_reverse_max_v_q1` ... | 2.7 |
| Input current | uA | `iin_max_ua`, per pin `iin_max_ua_a` ... | 2.8 |
| Duty-cycle distortion | ps | `dcd_ps`, with its sign `dcd_signed_ps` | 2.9 |
| Bias current error | % | `i_err_pct_max` | 2.10 |
| Forward VBC | V | `vbc_forward_max_v`, per device `vbc_forward_max_v_q1` ... | 2.11 |
| Static current | uA | `istatic_ua_max`, per state `istatic_ua_y0`, `istatic_ua_y1` | 2.12 |

The name of section 2.9 is that of the specification's row
`diff2cmos_dcd`; `bench/diff2cmos.sp` prints it (section 3.4).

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
apart and `delay_ps_max` the greatest of both over the pairs. The static
bench steps through the pairs so that one input moves at a time (section
3.1); the delay of a pair is that of the edge into it, from the input pair
that moved. tpLH is an edge where Y - Y_b rises (`delay_lh_ps_max`), tpHL
one where it falls (`delay_hl_ps_max`).

For the converter `diff2cmos_hv`, from the input differential A - A_b
crossing 0 to the single-ended output Y crossing VDD/2, each in the
sense of its edge, on one settled period of a 400 MHz square input
(section 3.4): `delay_lh_ps` where Y rises (tpLH), `delay_hl_ps` where
it falls (tpHL), and `delay_ps_max` the greater, the worst edge.

### 2.5 Energy

Charge drawn from every supply over one 2.5 ns period times that supply's
voltage, mean over the four input pairs, in fJ. The bias cell's share is
shown apart; for DyCML, which has no bias cell, the clock's share is shown
apart as `energy_clk_fj`. For a DyCML cell the period runs from the start of
an evaluation to the start of the next, so that it holds the precharge that
restores the outputs. For a static rival the period is the 2.5 ns for which
a pair is held, from its input edge to the next; `energy_fj` counts the
bias cell in the deck, and `energy_bias_fj` is its share, from the bias
cell's own VDD source. For the converter, which has neither a bias cell
nor a clock, `energy_fj` is the energy from VDD over one settled 2.5 ns
period of its 400 MHz input, which holds one rising and one falling edge
of Y (section 3.4).

### 2.6 Vce

The largest V(c) - V(e) over the whole transient, for each npn13G2 of the
cell, at each corner, in V. The row takes the greatest over the devices.
`bench/cml_xor2_hbt.sp` prints each device's figure as well, named by its
schematic name (`vce_max_v_q7` for Q7), from the nets of the schematic;
signoff's report keeps only each row's worst, so `fulldiff breakdown`
runs the bench again at each condition and lists every device
(`reports/hbt_vce.md`; section 3.3).

### 2.7 Reverse VBE

The largest V(e) - V(b) over the whole transient, for each npn13G2 of the
cell, at each corner, in V.

A diode-connected npn13G2 has V(e) - V(b) = -VBE while it conducts, so
the figure is negative or zero for a bias cell whose devices all conduct:
signoff's bench entry lists it in `as_printed`, as the droop's (review R20).

### 2.8 Input current

The largest DC current through any input source over the four input pairs,
into or out of the pin, in uA. `bench/cml_xor2_hbt.sp` reads the current
of each input source 10 ps before each step ends, where the levels are
settled, takes its magnitude, and prints the greatest over the eight steps
for each pin (`iin_max_ua_a`, `_a_b`, `_b`, `_b_b`) and over the pins.

### 2.9 Duty-cycle distortion

For the converters: the difference between the output's high and low times
minus the same difference at the input, over one 400 MHz period, in ps.
`bench/diff2cmos.sp` takes it over the last full period of its input
wave (section 3.4). Three input edges, A rising, falling and rising again,
have the input differential A - A_b crossing 0 at t_r1, t_f and t_r2, and
Y crosses VDD/2 after each, rising at y_r1, falling at y_f and rising at
y_r2. Then

    dcd_signed_ps = ((y_f - y_r1) - (y_r2 - y_f)) - ((t_f - t_r1) - (t_r2 - t_f))

which is positive when Y's high time is the longer, against the input's.
The row `diff2cmos_dcd` has a lone maximum, which a negative figure would
meet by its sign alone, so the bench prints the magnitude as `dcd_ps`, the
figure that the row reads, and the signed figure apart as
`dcd_signed_ps`, which no row reads.

### 2.10 Bias current error

For each replica tail that the bias bench hangs on the bias cell's
outputs, its settled current against the design value that the bench
names, 100 (I - I_design) / I_design; `i_err_pct_max` is the greatest
magnitude over the tails, in %.

### 2.11 Forward VBC

The largest V(b) - V(c) over the whole transient, for each npn13G2 of the
cell, in V: how far a device is driven into saturation. The printed row
`cml_xor2_hbt_vbc` sets it against 0.3 V (the fulldiff architecture,
section 3); it gates nothing.

### 2.12 Static current

The current drawn from VDD with the inputs held in one state, settled, in
uA: `istatic_ua_y0` with the inputs low (A at `in_lo`, A_b at `in_hi`, so
Y = 0), `istatic_ua_y1` with them high (Y = 1), and `istatic_ua_max` the
greater. `bench/diff2cmos.sp` reads it 10 ps before the end of each 5 ns
hold (section 3.4). It is all the current of the VDD source, so with
`iload` set it holds the load's current while Y is high. No row of the
specification binds it.

## 3. Benches

The table lists the benches that exist now. signoff runs
`bench/dycml_xor2.sp`, `bench/mcml_xor2.sp`, `bench/cml_xor2_hbt.sp`,
`bench/bias.sp` and `bench/diff2cmos.sp` for the rows of
`dycml_xor2_hv`, `mcml_xor2_hv`, `cml_xor2_hbt`, `bias_hbt` and
`diff2cmos_hv`; the last is also the deck of the project's own row
`diff2cmos_cold_delay` in `signoff/fulldiff.toml` (-40 C, 3.0 V to
3.6 V), and `tests/bench.test` runs it on stand-ins (section 5). `bench/c1_charge.sp` instantiates no cell and is
run by `make c1-charge`. The benches of the other cells come with their
cells, and their rows stand in `signoff/pending` until then.

| Bench file | Cell | Figures it prints |
|---|---|---|
| `bench/dycml_xor2.sp` | `dycml_xor2_hv` | `swing_pct_00` `_01` `_10` `_11`, `droop_pct_00` ... `_11`, `delay_ps_00` ... `_11`, `swing_pct_min`, `swing_pct_max`, `droop_pct_max`, `delay_ps_max`, `energy_fj`, `energy_clk_fj` |
| `bench/mcml_xor2.sp` | `mcml_xor2_hv` with `bias_hbt` | `swing_pct_01` `_11` `_10` `_00`, `droop_pct_01` ... `_00`, `delay_ps_01` ... `_00`, `swing_pct_min`, `swing_pct_max`, `droop_pct_max`, `delay_ps_max`, `delay_lh_ps_max`, `delay_hl_ps_max`, `energy_fj`, `energy_bias_fj` |
| `bench/cml_xor2_hbt.sp` | `cml_xor2_hbt` with `bias_hbt` | those of `bench/mcml_xor2.sp`, and `vce_max_v`, `vbe_reverse_max_v`, `vbc_forward_max_v` with their per-device figures for Q1 to Q9, `iin_max_ua` with its per-pin figures |
| `bench/bias.sp` | `bias_hbt` with two replica tails | `vce_q1_v`, `vce_q2_v`, `vce_q3_v`, `vbe_reverse_q1_v`, `vbe_reverse_q2_v`, `vbe_reverse_q3_v`, `vbn_v`, `vbq_v`, `i_mcml_ua`, `i_hbt_ua`, `vce_max_v`, `vbe_reverse_max_v`, `i_err_pct_max` |
| `bench/diff2cmos.sp` | `diff2cmos_hv` | `delay_lh_ps`, `delay_hl_ps`, `delay_ps_max`, `dcd_ps`, `dcd_signed_ps`, `istatic_ua_y0`, `istatic_ua_y1`, `istatic_ua_max`, `energy_fj` |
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

### 3.1 The static bench

`bench/mcml_xor2.sp` holds each step for 2.5 ns, the DyCML period, and
steps through (A B) = 01, 11, 10, 00, 10, 11, 01, 00 after a warm-up at
00, which ngspice's operating point settles. One input moves at each step,
so Y toggles at every step, and the eight steps hold each edge of A and of
B once with Y rising and once with Y falling; in a Gilbert XOR these are
eight paths through different devices. The table lists the steps.

| Step | Pair (A B) | Input edge | Y | Printed as |
|---|---|---|---|---|
| 1 | 01 | B rises | rises | `delay_ps_b_rise_y_rise` |
| 2 | 11 | A rises | falls | `delay_ps_a_rise_y_fall` |
| 3 | 10 | B falls | rises | `delay_ps_b_fall_y_rise` |
| 4 | 00 | A falls | falls | `delay_ps_a_fall_y_fall` |
| 5 | 10 | A rises | rises | `delay_ps_a_rise_y_rise` |
| 6 | 11 | B rises | falls | `delay_ps_b_rise_y_fall` |
| 7 | 01 | A falls | rises | `delay_ps_a_fall_y_rise` |
| 8 | 00 | B falls | falls | `delay_ps_b_fall_y_fall` |

Swing and droop are read 10 ps before the step ends, so the levels are
settled; each pair is held twice, and its printed swing is the lesser and
its droop the greater of its two steps. The deck takes the output
crossing in the sense that the step's function asks; a crossing that
comes only after the step has ended, or none, stops the run, so an output
of the wrong sense is an error rather than a fast delay. `bias_hbt` sits in
the deck on a VDD source of its own, `Vvddb`, from which `energy_bias_fj`
is taken; energy is the mean over the eight steps, in which each pair
counts twice.

`bench/cml_xor2_hbt.sp` is the same deck for the HBT rival: the same
steps, reads and errors, with `cml_xor2_hbt` on `VBQ`. It solves with
KLU: on the extracted cell ngspice's default sparse solver spent 47 s of
an 80 s run factoring the 1,012 equations, whose coupling capacitors
fill its matrix, where KLU took 15 s; all 69 row values of the extracted
cell were equal to the printed digits with either solver (commit
6bb347c). The kit warns that KLU does not solve every circuit: in the
tail study it failed the operating point of 5 of 280 runs on scaled
schematics, and those runs are voided, never passed; on the signed-off
cell every run converges. Without it the cell's 70 runs cost about 93
minutes of one core, more than CI's hour on two. It adds the
figures of sections 2.6 to 2.8 and 2.11 from the nets of the schematic
(Y, Y_b, the inputs, and the inner nets eu1, eu2, el, et, fc, bs and
bs_b, probed as `xdut.eu1` ...), over the whole transient from the
operating point on; a device whose voltage cannot be measured (a net
missing from the netlist) stops the run with a bench error. The eight
steps hold each input crossing that can overshoot a device's Vce: the
upper quad's at every A edge, the lower pair's and the followers' at
every B edge.

### 3.2 The bias bench

`bench/bias.sp` ramps VDD from 0 to its value over 1 us and holds it to
3 us, so a bias cell with a zero-current state, or with low currents at
which its loop's gain is 1, must leave them through its start-up path.
`VBN` drives a replica of `mcml_xor2_hv`'s tail (an sg13_hv_nmos of 24 um
by 1 um in 12 fingers, drain held at 0.8 V), and `VBQ` a replica of the
HBT tail that the architecture's section 3 describes (an npn13G2 over
1.6 kohm of rsil, 1 um by 228 um, with about 0.8 V across it at 500 uA,
collector held at 2.0 V). Their design values are 140 uA and 500 uA. Vce
and reverse VBE are taken from the nets of `bias_hbt` by their schematic
names over the whole transient, for Q1 (collector and base on `a`,
emitter on VSS), Q2 (collector and base on `VBQ`, emitter on `e2`) and
Q3 to Q10 (collector and base on `p`, emitter on VSS), which share their
nets and so give one figure each, `vce_q3_v` and `vbe_reverse_q3_v`. A
replica current under half its design value at 2.9 us means that the
cell did not start: the run ends with a bench error, so a dead bias
cannot pass the Vce rows with zero volts.

### 3.3 The breakdown report

`fulldiff breakdown` (`tcl/breakdown.tcl`, `make breakdown`) writes
`reports/hbt_vce.md`. It takes the netlists of `cml_xor2_hbt` and
`bias_hbt` that `signoff extract` writes (the ones every sign-off check
simulates) and runs `bench/cml_xor2_hbt.sp` at six conditions: each
corner of the specification, and each corner's process with the supply
and temperature of the rows `cml_xor2_hbt_vce_cold` (3.6 V, -40 C) and
`cml_xor2_hbt_vce_hot` (3.6 V, 125 C), read from the locked limits. At each
condition it runs the two input lows of those rows (`in_lo` 0.85 and
0.80) at 5 fF: twelve ngspice runs, one folder and one thread each. The
deck's own `.param` values are rewritten in place, since ngspice keeps
the last of a name. For each npn13G2 and condition the report gives the
largest Vce, reverse VBE and forward VBC of the two runs, with the input
low that gave it, marks each value past its limit (1.4 V, 1.0 V, 0.3 V),
and names the command and the commit. A device, a condition or a run
missing from the results, a value that is not a number, or a worst figure
of a run that is not the greatest of its devices stops the command
without a report; a Vce over 1.4 V or a reverse VBE over 1.0 V makes it
exit 1 after the report is written.

### 3.4 The converter bench

`bench/diff2cmos.sp` drives `diff2cmos_hv` (ports `A A_b Y VDD VSS`)
with A and A_b complementary between `in_lo` x VDD and `in_hi` x VDD,
with 50 ps edges, and loads Y with `cl` and `iload`. A holds each state
for 5 ns, then toggles as a 400 MHz square wave whose high and low times
are 1.25 ns each between crossings of the input differential; the PWL
sources write one period and repeat it (`r=10n`). The table lists the
sequence.

| Time (ns) | Input | Y | Read |
|---|---|---|---|
| 0 to 5 | A low, from the operating point | 0 | `istatic_ua_y0` at 4.99 ns |
| 5 to 10 | A high | 1 | `istatic_ua_y1` at 9.99 ns |
| 10 to 26.25 | A falls at 10 + 2.5 k ns and rises at 11.25 + 2.5 k ns | toggles | nothing: 6.5 periods before the read |
| 26.25 to 28.75 | the last full period: A rises at 26.25, falls at 27.5 and rises at 28.75 ns | toggles | delays, DCD and energy |
| 28.75 to 30 | A high | rises | the crossing of Y after the last edge |

Each edge of the read period has the input differential's crossing of 0
and Y's crossing of VDD/2, VDD being the supply read at 1 ns, each taken
in the sense of the edge (Y rising after A rises, falling after A falls)
and searched from the start of the edge. `delay_lh_ps` is that of the
first rising edge and `delay_hl_ps` that of the falling edge; the three
crossing pairs give the DCD of section 2.9. `energy_fj` is the integral
of -v(VDD) x i(Vvdd) from 26.25 ns to 28.75 ns. The deck steps by at
most 5 ps and runs on one thread.

The run ends with a line `bench error: ...`, exit status 1 and no figure
when the supply, a static current or the energy is not measured; when
the input or Y has no crossing after an edge of the read period (Y
stuck); when the first crossing of Y after an edge is of the other sense
(Y inverted, or a crossing left over from an earlier edge); or when Y's
crossing comes only after the next input edge has started, 1.25 ns
later, where it would belong to that edge. None of these reads as a short
delay. With the stand-ins of section 5 every period of the wave is the
same. On the extracted cell the read period is settled: the delays of
its Liberty, each from one edge out of a settled state, lie within
1.5 ps of the bench's at 30 fF at both corners, and its leakage states
are the bench's static currents, 452.1 uA and 597.0 uA at the typical
corner (the datasheet of `diff2cmos_hv`, section 5).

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

### 4.3 MCML and bias against hand values

The figures of `bench/mcml_xor2.sp` and `bench/bias.sp` that the tests of
section 5 do not hold to a hand value on the real cells were compared once
with a hand calculation from a DC operating point of the extracted cells
(the netlists that `signoff run signoff/fulldiff.toml` extracted from the
layouts of commit afa057c; one-off ngspice decks of the typical corner,
with the kit's models, pair 01 at full inputs, zero-volt sources in the
sources of the tail and the follower sinks, not kept as tests). The bench
figures are signoff's, from `signoff run signoff/fulldiff.toml` at the
same commit.

The operating point gave the values of the first table.

| Quantity | Value |
|---|---|
| V(a), collector and base of Q1, top of Rca | 0.71195 V |
| V(b), top of Rcb and Rp | 0.71034 V |
| V(p), collector and base of Q3 to Q10 | 0.65580 V |
| V(VBQ), V(e2), no HBT tail on VBQ | 1.8258 V, 1.0744 V |
| M5 and M6, the loop's two branches | 23.141 uA, 23.168 uA |
| M9, the start-up's current into a | 0.334 uA |
| tail current, the twelve fingers of M9 of `mcml_xor2_hv`, drain at 0.7585 V | 137.33 uA |
| follower sinks, M12 and M13 | 49.27 uA, 48.15 uA |
| current from the cell's VDD | 234.74 uA |
| current from the bias cell's VDD | 93.04 uA |
| low output Y_b | 2.6616 V |

The hand values take the kit's rppd as its model computes it: 260 ohm per
square over a width of w + 0.012 (0.006 added in the kit's subcircuit and
0.006 more by the model's XW), and 70 ohm for each of a bar's two heads.
So Rca = Rcb = 4 x (260 ohm x 18.98 / 0.512 + 2 x 70 ohm) = 39.113 kohm
and Rp = 260 ohm x 21.2 / 0.512 + 140 ohm = 10.906 kohm. The second table
sets each hand value beside the bench's figure.

| Figure | Hand value | Bench |
|---|---|---|
| CTAT term, branch b: V(b) / Rcb | 0.71034 V / 39.113 kohm = 18.161 uA | |
| PTAT term: (V(b) - V(p)) / Rp | 54.53 mV / 10.906 kohm = 5.000 uA | |
| Reference current, branch b: the two terms | 23.161 uA | 23.168 uA (M6, operating point) |
| Tail, 6 times the reference (M9 against M7, both in 2 um by 1 um fingers) | 139.0 uA | 137.3 uA (operating point) |
| MCML energy, cell share at 10 fF: VDD x (I_tail + 2 I_sink) x T = 3.3 V x 234.74 uA x 2.5 ns | 1936.6 fJ | 2703.9 - 767.5 = 1936.4 fJ |
| the same from the reference alone: 3.3 V x (6 + 2 x 2) x 23.168 uA x 2.5 ns | 1911.4 fJ | 1936.4 fJ |
| bias share: 3.3 V x 93.04 uA x 2.5 ns (four branches of 23.2 uA and 0.33 uA of start-up current) | 767.6 fJ | 767.5 fJ |
| MCML swing, typical, full inputs, pair 01: I_tail x R_load | 137.33 uA x 4.665 kohm = 0.6407 V, 19.41 % | `swing_pct_01` 19.37 % (30 fF), 19.36 % (10 fF) |
| Vce of Q1: V(a) - 0 | 0.71195 V | `vce_q1_v` 0.71270 V |
| Vce of Q3 to Q10: V(p) - 0 | 0.65580 V | `vce_q3_v` 0.65623 V |
| Vce of Q2: V(VBQ) - V(e2) | 0.7514 V | `vce_q2_v` 0.75056 V |

R_load is that of one load pMOS alone (its extracted instance, source at
3.3 V, gate at 0 V) at the drain voltage where it passes the tail current,
from a DC sweep of that device: 4.665 kohm at 2.659 V, against 3.97 kohm
for a 0.1 V drop, since the triode resistance grows with the drop. The
reference's terms agree with M6's current within 0.03 %, the swings within
0.3 %, the energies within 1.3 % (0.01 % against the operating point's
currents). The tail carries 1.2 % less than six times the reference:
its drain sits at 0.76 V, M7's at VBN, 0.93 V. The bench's Vce of Q1 and
Q3 is the largest over its transient, reached at the end of the supply
ramp, 0.7 mV and 0.4 mV above the settled values (the bench's own run
settles at 0.71195 V on a); its Vce of Q2 is lower by 0.8 mV because the
HBT replica's base current loads `VBQ` there. A factor of 2 in a current,
a load or an energy, or the wrong output taken as the low one, would be
far outside. The output edges add nothing over a step: the charge that
the rising output takes from VDD (10 fF x 0.64 V at 10 fF) is what the
falling output gives to the tail, which draws the same current
throughout.

### 4.4 HBT rival against hand values

The figures of `bench/cml_xor2_hbt.sp` were compared once with a hand
calculation from a DC operating point of the extracted cells (`signoff
extract signoff/fulldiff.toml cml_xor2_hbt bias_hbt`, layouts of commit
6bb347c; a one-off ngspice deck of the typical corner with the kit's
models, pair 01 at full inputs, not kept). The bench figures are those of
signoff's deck of the typical corner at 10 fF (`signoff run
signoff/fulldiff.toml`, folder `typ_3p3V_25C_cl_10f`, the same layout).
The rsil values are those of the kit's model for the drawn bars: 7 ohm x
l / 0.52 um + 18 ohm a bar, times 1 - 0.0031 x 2 K from the model's 27 C
(the datasheet of `cml_xor2_hbt`, section 3).

The operating point gave the values of the first table.

| Quantity | Value |
|---|---|
| V(Y), V(Y_b) | 3.2748 V, 2.6885 V |
| V(eu1), V(eu2) | 2.4222 V, 2.5362 V |
| V(el), V(et) | 1.5958 V, 0.8828 V |
| V(fc), V(bs), V(bs_b) | 2.8849 V, 2.4711 V, 1.9854 V |
| current from the cell's VDD | 1470.2 uA |
| current from the bias cell's VDD | 93.04 uA |

The second table sets each hand value beside the bench's figure.

| Figure | Hand value | Bench |
|---|---|---|
| Tail current: V(et) / R3, 5 bars of 12.9 um, 952.3 ohm | 927.0 uA | |
| Bleed through the idle pair: (V(eu2) - V(eu1)) / R7, 3119 ohm | 36.5 uA | |
| Swing: (I_tail - I_bleed) x R1, 690 ohm (the base currents, about 1 %, left out) | 0.6144 V, 18.62 % | 18.51 % (`swing_pct_min`) |
| Droop: I_bleed x R2 | 25.2 mV, 0.76 % | 0.78 % (`droop_pct_max`) |
| Follower sinks: V(bs) / R5 and V(bs_b) / R6, 8153 ohm each | 303.1 uA, 243.5 uA | |
| Cell current: tail and both sinks | 1473.6 uA | 1470.2 uA (operating point) |
| Energy: 3.3 V x (1473.6 + 93.04) uA x 2.5 ns | 12925 fJ | 12896 fJ (`energy_fj`) |
| bias share: 3.3 V x 93.04 uA x 2.5 ns | 767.6 fJ | 767.6 fJ (`energy_bias_fj`) |

The swing agrees within 0.6 %, the energy within 0.2 %; a hand value
from the tail alone, VDD x I_tail x T = 7648 fJ, would miss the bench by
a factor of 1.7, because the followers draw 0.55 mA beside the 0.93 mA
tail (design review H2). The droop is the bleed's current in the high
output's load.

Each device's Vce was compared the same way: the deck was run once more
with a `meas ... find` of each device's Vce expression at 4.99 ns, the
settled end of step 1, which holds pair 01, and set beside V(c) - V(e)
from the operating point's node voltages. The table gives both, in V.

| Device | C, E | Operating point | Bench expression at 4.99 ns | Bench largest over the run |
|---|---|---|---|---|
| Q1 | Y, eu1 | 0.8526 | 0.8534 | 1.0605 |
| Q2 | Y_b, eu1 | 0.2663 | 0.2683 | 1.0580 |
| Q3 | Y_b, eu2 | 0.1523 | 0.1515 | 1.0575 |
| Q4 | Y, eu2 | 0.7386 | 0.7366 | 1.0595 |
| Q5 | eu1, el | 0.8264 | 0.8297 | 1.1216 |
| Q6 | eu2, el | 0.9404 | 0.9465 | 1.1235 |
| Q7 | el, et | 0.7130 | 0.7083 | 0.7340 |
| Q8 | fc, bs | 0.4138 | 0.4131 | 0.9389 |
| Q9 | fc, bs_b | 0.8996 | 0.9004 | 0.9362 |

The settled values agree within 6 mV, the rest of the tail and bias
still settling at 4.99 ns; a swapped collector and emitter would change
the sign, a wrong net the value by tenths of a volt. The largest values
over the run are those of the other pairs and of the input crossings:
the off device of the upper quad gains 0.21 V at an A crossing, about
0.42 times the 0.495 V input swing (the fulldiff architecture, section
3, gives 0.46).

### 4.5 Duty-cycle distortion against the delays

A square input of 50 % duty has equal high and low times, so the input
term of section 2.9 is zero. Y rises tpLH after the input's rising
crossing and falls tpHL after its falling one, so over a period T its
high time is T/2 + tpHL - tpLH and its low time T/2 - tpHL + tpLH:

    DCD = (T/2 + tpHL - tpLH) - (T/2 - tpHL + tpLH) = 2 (tpHL - tpLH)

The table sets the hand check beside the bench's figures on the nominal
stand-in, `tests/cases/diff2cmos/nominal.sp` (test 9.2), whose Y crosses
VDD/2 235 ps after a rising input edge starts and 265 ps after a falling
one, the input differential crossing 0 at 25 ps.

| Quantity | Hand value | Bench |
|---|---|---|
| tpLH | 235 - 25 = 210 ps | `delay_lh_ps` 210 |
| tpHL | 265 - 25 = 240 ps | `delay_hl_ps` 240 |
| Y high and low time, T = 2500 ps | 1250 + 30 = 1280 ps, 1250 - 30 = 1220 ps | |
| DCD: 2 (tpHL - tpLH) | 2 (240 - 210) = +60 ps | `dcd_signed_ps` 60, `dcd_ps` 60 |

A factor of 2 (30 ps, the difference of the delays alone) or a swapped
sign (-60 ps, high and low times exchanged) would be far from the bench's
60 ps, which the test holds within 0.01 ps. On the extracted
`diff2cmos_hv` (`signoff sim signoff/fulldiff.toml diff2cmos --at
cl=10f,30f --at in_hi=1.0,0.95`, commit a50b098) each of the eight runs
prints a DCD equal to twice its tpHL less its tpLH to the printed digit:
at the typical corner, 30 fF and full inputs, 2 (438.24 - 424.96) =
26.56 ps, and at the slow corner 2 (644.01 - 648.06) = -8.10 ps, both as
printed.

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
Sections 6 and 7 do the same for `bench/mcml_xor2.sp` and `bench/bias.sp`
with the stand-ins of `tests/cases/mcml_xor2/` and `tests/cases/bias/`,
and section 9 for `bench/diff2cmos.sp` with those of
`tests/cases/diff2cmos/` (tables below).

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

The stand-ins of `bench/mcml_xor2.sp` replace `Xdut` with PWL sources on Y
and Y_b and a current sink on VDD, and define a stand-in `bias_hbt` that
draws 100 uA from its supply. The table lists them.

| Case file | Stand-in | Checked |
|---|---|---|
| `nominal.sp` | eight steps with distinct swing, droop and ramp; per pair the worse step first for some pairs, second for others | all 24 figures against hand values; `energy_fj` 2475, `energy_bias_fj` 825 |
| `ascending.sp` | least swing in the first step; droop and delay greatest in the last; each pair's lesser swing in its first step and greater droop in its second; the last edge of each sense of Y the slowest | every pick |
| `descending.sp` | the reverse order | every pick |
| `swing_14p9.sp` | swing of 14.9 % in step 6 (pair 11) | `swing_pct_11` and `swing_pct_min` = 14.9, under 15 |
| `negative_droop.sp` | every high output above VDD | per-pair droops and `droop_pct_max` = -0.10, sign kept |
| `energy.sp` | a cell current stepping from 100 to 800 uA | `energy_fj` 4537.5, `energy_bias_fj` 825 |
| `swapped.sp` | Y and Y_b exchanged | the bench error of step 1: its crossing comes after the step |
| `stuck.sp` | no output edge after step 6 | the bench error of step 7, whose crossing is not found |
| `late.sp` | the edge of step 2 crosses after the step's read instant | the bench error of step 2 |
| `garbled_dropped.sp` | a resistor line without a value | ngspice's warning fails the run |
| `no_bias.sp` | no `bias_hbt` defined | ngspice's error fails the run |

The stand-ins of `bench/bias.sp` replace `Xdut` with a subcircuit whose
sources drive `VBN`, `VBQ` and the inner nets `a`, `e2` and `p`, and
define the replica devices as ideal elements: the nMOS passes 100 uA/V
times VGS, the npn13G2 1 mA/V times its base voltage, the rsil is 1 kohm.
The bench measures Q1, Q2 and Q3 (for Q3 to Q10) in that order, so the
cases put each figure's worst in the first, the middle and the last
device, with unequal values in all three. The table lists them.

| Case file | Stand-in | Checked |
|---|---|---|
| `nominal.sp` | worst Vce in Q1 (first), worst reverse VBE in Q3 (last), worst current error in the HBT tail | every figure: 1.2 V, 0.25 V, 20 % |
| `reversed.sp` | worst Vce in Q3 (last), worst reverse VBE in Q1 (first), worst current error in the MCML tail | every figure: 1.3 V, 0.25 V, 15 % |
| `middle.sp` | worst Vce and reverse VBE both in Q2 (middle) | every figure: 1.2 V, 0.2 V, 20 % |
| `vce_1p41.sp` | Q1's Vce peaks at 1.41 V | `vce_max_v` = 1.41, over the 1.4 V rows |
| `not_started.sp` | the HBT tail at 240 uA, under half its design value | the start-up bench error |
| `no_e2.sp` | no net `e2` to probe | the bench error of a device voltage not measured |
| `no_p.sp` | no net `p` to probe | the bench error of a device voltage not measured |

The tolerances are 1 mV and 0.05 uA besides those above.

The stand-ins of `bench/cml_xor2_hbt.sp` (section 8 of
`tests/bench.test`) replace `Xdut` with a subcircuit whose sources drive
Y, Y_b and the inner nets eu1, eu2, el, et, fc, bs and bs_b, whose
current sources load the input pins, and a stand-in `bias_hbt` that sets
`VBQ` to 1.8 V and draws 100 uA. The table lists them.

| Case file | Stand-in | Checked |
|---|---|---|
| `nominal.sp` | Y and Y_b of the MCML `nominal.sp`; one dip of eu1 and one peak of bs_b | every figure: 24 of the MCML bench, 27 per device, the three worst, five of input current; worst Vce in Q1 (the first), worst reverse VBE in Q9 (the last), worst pin B_b (the last) |
| `reversed.sp` | other peaks and pin currents | worst Vce and forward VBC in Q9, worst reverse VBE in Q1, worst pin A |
| `past_limits.sp` | each gated figure just past its row: swing 14.9 and 20.1 %, droop 5.1 %, delay 601 ps, Vce 1.41 V (Q7), reverse VBE 1.01 V (Q8), 20.1 uA out of A_b | each figure and all seven rows past |
| `vbc_0p31.sp` | outputs swinging 0.29 V; Q7's forward VBC 0.31 V | `vbc_forward_max_v` 0.31, over the printed 0.3 V |
| `stuck.sp` | no output edge after step 6 | the bench error of step 7, whose crossing is not found |
| `no_el.sp` | no net el to probe | the bench error of Q5 |
| `garbled.sp` | a source line that ngspice cannot read | the run fails |

A stand-in file that does not exist fails its test too.

The stand-ins of `bench/diff2cmos.sp` (section 9 of `tests/bench.test`)
replace `Xdut` with a PWL source on Y, whose linear ramps cross VDD/2 at
set times after each input edge, and a current from VDD that follows Y
(`Bcell`, linear in v(Y)) or is constant (`Icell`). Most repeat one
period with `r=`, as the deck's inputs do. ngspice steps on their PWL
corners and printed every hand value exactly, so the tests hold each
figure within 0.01 of it. The table lists them.

| Case file | Stand-in | Checked |
|---|---|---|
| `nominal.sp` | tpLH 210 ps, tpHL 240 ps; 120 uA at Y = 0, 180 uA at Y = 1 | all 9 figures: `delay_ps_max` 240, DCD +60 ps, `energy_fj` 1243.44; the same with `in_hi` 0.95 and `cl` 30 fF (test 9.8) |
| `rise_slower.sp` | tpLH 320 ps, tpHL 190 ps; 250 uA at Y = 0, 90 uA at Y = 1 | all 9 figures: worst edge the rising one, `dcd_ps` 260 with `dcd_signed_ps` -260, greater current at Y = 0 |
| `fall_slower.sp` | the delays and currents of `rise_slower.sp` the other way round | all 9 figures: worst edge the falling one, DCD +260 ps, greater current at Y = 1 |
| `delay_600p5.sp` | tpLH 600.5 ps, tpHL 599.5 ps | `delay_ps_max` 600.5 from the rising edge, over the 600 ps row |
| `dcd_20p5.sp` | tpHL 10.25 ps longer than tpLH | `dcd_ps` and `dcd_signed_ps` 20.5, over the 20 ps row |
| `dcd_minus_20p5.sp` | tpLH 10.25 ps longer than tpHL | `dcd_ps` 20.5, over the 20 ps row, and `dcd_signed_ps` -20.5 |
| `stuck.sp` | Y stays at 0 after edge 1 of the read period | the bench error of edge 2, whose crossing is not found; no figure printed |
| `inverted.sp` | Y = A_b | the wrong-sense bench error of edge 0 |
| `late.sp` | Y rises 1300 ps after the input, after the next input edge | the late-crossing bench error of edge 0 |
| `garbled_dropped.sp` | a resistor line without a value | ngspice's warning fails the run |
| `garbled_stopped.sp` | a capacitor value written as a word | exit status 1 fails the run |

A stand-in file that does not exist fails its test too, and test 9.1
holds the deck's `Xdut` line to the port order `A A_b Y VDD VSS` and its
common parameters to their defaults.

The breakdown report's code has tests of its own
(`tests/breakdown.test`): a Vce of 1.401 V and a reverse VBE of 1.001 V
are marked and fail the command, 1.4 and 1.0 do not; the worst is picked
with unequal values in the first and in the last device, condition and
input low; a missing device, condition or run and a value that is not a
number fail; the limits reader and the rewrite of `.param` values fail on
a missing row or name. The tail study's netlist scaling and table
reading are tested in `tests/tail_study.test`.

## 6. Liberty characterisation

`fulldiff char` (`tcl/char.tcl`) writes one Liberty file a corner,
`build/lib/fulldiff_hv_CORNER.lib`, from the netlist that `signoff extract
signoff/fulldiff.toml CELL` writes, with the kit's model sections of that
corner: MOS (lv and hv), resistors, capacitors, HBT and diodes, as the
locked `[[corner]]` names them. `make lib` copies the files into `lib/`,
where they are committed and where signoff's `[[corner]]` entries read
them. A cell's pins, arcs and leakage states are in `char/CELL.tcl`, the
grid in `char/grid.tcl`. The sections below define each figure once.

### 6.1 Grid and driver

The tables are indexed by input transition and output load. The table
gives the points of each axis.

| Axis | Points | Unit |
|---|---|---|
| Input transition, 20 % to 80 % of the swing | 0.0186, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.6, 2.5 | ns |
| Output load, a capacitor to ground | 0.001, 0.003, 0.006, 0.012, 0.024, 0.04, 0.064, 0.1 | pF |

The driver is a straight ramp that starts at 50 ps and takes the
transition divided by 0.6, so that its 20 % to 80 % time is the index.
Each point is a transient to 50 ps + ramp + settling + 40 ps for each fF
of load, in steps of (ramp + 20 ps for each fF) / 200, never under 0.2 ps.
The settling is 300 ps unless the cell's char file sets its own with
`settle_ps`: `diff2cmos_hv` takes 1200 ps, as its three stages answer in
about 0.4 ns typical and 0.7 ns slow, and its first run with 300 ps ended
at 421 ps with Y still at 0.70 V. The output must end within 1 % of VDD of
its rail, or the run fails: a short run would cut the energy of section
6.5. The char file may set its settling but not its grid (section 6.7).

The ramp runs from rail to rail, unless the cell's `[[cell]]` table in
the locked limits gives the pin `levels = {PIN = [LOW, HIGH], ...}`: then
from its low to its high level when it rises and back when it falls, and
the index is the 20 % to 80 % time of that swing. Each level is a number
or an expression of the corner's `vdd` in numbers, `vdd`, `+ - * /`,
brackets and spaces; `tcl/char.tcl` checks each token and hands Tcl's
`expr` only those tokens, rebuilt with every number as a double, so no
Tcl text runs and 1/2 is a half; a value that is not finite fails. A line of a `[[cell]]` table that is not key =
value, a pin with other than two levels, any other name in a level, a low
not below its high and a level outside 0 to VDD (1 uV of rounding
allowed) each end the run with one line. Levels of an output pin are its
swing, not a drive, and play no part here. A pair that switches together
(`legal = "A ^ A_b"`) is ramped together, one pin each way, with the char
file's `arc A rise Y rise positive_unate -with {A_b fall}`; a side input
(`-side`) sits at its low or high level. The delay of section 6.2 then
starts where the related input crosses the middle of its swing,
(low + high) / 2, which is 50 % of VDD for an input from rail to rail;
outputs are CMOS and are taken at 50 % of VDD as before. The table gives
the levels that the limits give today, those of `diff2cmos_hv`.

| Pins | Low, high | `typ_3p3V_25C` | `slow_3p0V_125C` | Middle (typ, slow) |
|---|---|---|---|---|
| A, A_b | `vdd - 0.15*vdd`, `vdd` | 2.805 V to 3.3 V | 2.55 V to 3.0 V | 3.0525 V, 2.775 V |

The library declares the thresholds of section 6.2 and no driver
waveform, since a straight ramp is what a reader takes when none is
declared, and no `input_voltage` group. Its header comment says that each
input runs from rail to rail or between its pin's levels, with input
thresholds in % of that swing, and the pin group of an input with levels
carries them as a comment, `/* driven from 2.805 V to 3.3 V */`. A cell
without levels, `inv_hv` today, is driven from 0 to VDD: its Liberty
from `bin/fulldiff char inv_hv -jobs 4` differs from that of commit
9b58aa4 in the header comment only, at both corners.

### 6.2 Delay and transition

Delay: from the switching input crossing 50 % of VDD to the output crossing
50 % of VDD, each the first crossing in its direction. Transition: the time
between the output's 20 % and 80 % crossings (80 % then 20 % when it
falls). The header declares these thresholds, `input_threshold_pct` and
`output_threshold_pct` 50, `slew_lower_threshold_pct` 20,
`slew_upper_threshold_pct` 80 and `slew_derate_from_library` 1, so the
table holds the 20 % to 80 % time itself, in ns. `cell_rise` and
`rise_transition` come from the arc whose output rises.

### 6.3 Pin capacitance

The charge that the input's source gives over the whole run of the first
grid point (18.6 ps, 1 fF), divided by the pin's swing: VDD for an input
from rail to rail, its high less its low level for one with levels of
section 6.1 (0.495 V for `diff2cmos_hv` at the typical corner). C =
-(integral of i) / swing for a rising input, whose source current is
negative while it delivers, and +(integral of i) / swing for a falling
one. Each pin of a pair driven together has its own source and its own
charge. The run ends with the output settled, so the charge is that
between the two static states of the gate, its overlaps (the Miller
charge) and the wiring on the pin; it does not depend on the load or the
transition. `rise_capacitance` comes from the rising input and
`fall_capacitance` from the falling one; `capacitance` is the greater of
the two, in pF.

### 6.4 Leakage

VDD times the current drawn from VDD at a DC operating point, in each input
state that the cell's char file lists, with its `when`. An input at 0 sits
at its low level and at 1 at its high level: 0 V and VDD from rail to
rail, the levels of section 6.1 where the limits give them.
`cell_leakage_power` is the mean over the states, each taken as equally
likely, in pW. The same session checks every output against its function
in each state, within 10 % of VDD.

### 6.5 Internal energy

For each grid point: VDD times the charge drawn from VDD over the run, less
the mean leakage power times the length of the run, less C_load x VDD^2
where the output rises (the load's charge, half stored and half spent in
the pull-up). `rise_power` is the figure of the arc whose output rises,
`fall_power` that of the arc whose output falls, both related to the
switching input, in pJ: the capacitive load unit (pF) times V^2.

`fall_power` is negative at fast inputs: when A rises, the channel charge
of the pMOS that turns off goes back to VDD, about -49 fJ at 18.6 ps and
1 fF at the typical corner. The rise that follows draws it again, about
95 fJ. The sum, 45.6 fJ, is the energy of a full cycle beyond C V^2.

### 6.6 Between grid points

A reader interpolates between grid points, bilinearly in transition and
load. A second ngspice session of each arc simulates the centre of every
grid cell (the mean of the neighbouring indices on both axes) and compares
delay and transition with the interpolation of the table. A centre that is
over both 5 % and 2 ps off, the bound of signoff's arcs check, fails the
run and is named, so that points can be added there; the worst is printed.
A first grid of eight transitions (0.0186 ns, then 0.05 ns doubling to
1.6 ns, and 2.5 ns) left the centre at 1.2 ns and 4.5 fF 4.62 % and 2.31 ps
off at the typical corner, within a tenth of the bound; the grid above
splits the spans from 0.2 ns to 1.6 ns at 0.35, 0.6 and 1.0 ns. The table gives the worst centre of each corner.

| Corner | Worst centre | Delay or transition | Off by |
|---|---|---|---|
| `typ_3p3V_25C` | 2.05 ns, 4.5 fF | delay | 6.20 %, 1.60 ps |
| `slow_3p0V_125C` | 0.15 ns, 4.5 fF | transition | 3.39 %, 2.07 ps |

(`bin/fulldiff char`, commit 70271dd.) The typical corner's worst centre is
over 5 % but under 2 ps: the delay there is about 26 ps, as the slowest
inputs cross 50 % late and leave the output little to do.

### 6.7 Sessions, workers and time

Each arc at each corner is one ngspice session for the grid and one for
the centres, and the leakage states are one session a corner; each steps
its points with `alterparam` and `reset`, on one thread, in a folder of its
own under `build/run/char/CELL/CORNER/`. `inv_hv` has 2 arcs, so 10
sessions in all, spread over as many workers as `nproc` gives (`-jobs N`
sets it). Every figure of a session is held against the full list it
must print (each kind, point and pin), and ngspice's `Error:` line of a
failed measurement fails the run with that line (design review R8). On any
failure the command ends with one line and removes the libraries of
`build/lib/`, so that no stale file passes for this run's.

The table gives the time of `bin/fulldiff char` for `inv_hv` at both
corners, `signoff extract` included (commit 70271dd, this machine).

| Workers | Time |
|---|---|
| 8 | 4.2 s |
| 2 | 10.6 s |
| 1 | 24.3 s |

`diff2cmos_hv` adds 10 sessions, each slower: its extracted netlist is
larger and its points run 1200 ps past the ramp (section 6.1). With both
cells, `bin/fulldiff char -jobs 8` took 55.9 s (the tree of commit 43e1ec7),
and CI's char stage, `fulldiff char` with `make specify`, took 64 s on
8 cores and 152 s restricted to 2 (`.ci/run`, commit d7b6449; README,
section 5).

### 6.8 Verilog specify delays

`make specify` writes the `specify` block of each characterised cell's
Verilog model into `build/verilog/CELL.v` (`tcl/specify.tcl`), and `make
verilog` copies it into `verilog/`. Each path delay is (`cell_rise`,
`cell_fall`) of the typical library at 0.1 ns input transition and
0.01 pF, interpolated; `inv_hv` has (A => Y) = (0.073, 0.061) ns. The
block lies between two marker comments that name the generator.

### 6.9 Checks against a second source

signoff's arcs check simulates every kind of figure again: a delay and a
transition table at one grid point each, the pin capacitance, each leakage
state and the rise plus fall energy. Two figures were also checked by hand.

**Input capacitance.** The gate area of `inv_hv` is 1.2 um2 of
sg13_hv_nmos (two fingers of 1.0 x 0.6 um) and 2.0 um2 of sg13_hv_pmos (two
of 2.0 x 0.5 um), the 3.2 um2 that its LEF gives as ANTENNAGATEAREA. The
kit's model cards set the oxide thickness `toxo` to 7.43 nm for
sg13_hv_nmos and 6.95 nm for sg13_hv_pmos, so Cox = 3.9 x 8.854e-12 F/m /
toxo is 4.65 and 4.97 fF/um2, and the gates hold 5.58 + 9.94 = 15.5 fF. The
extraction puts 1.21 fF of wiring on A (to VDD, VSS and Y). Each channel
exists only above its threshold, at most 0.8 V (the upper end of |VTP|
that the architecture, section 7, gives for sg13_hv_pmos), so over a swing
of VDD the gate charge lies between 15.5 fF x (VDD - 0.8 V) / VDD and
15.5 fF, plus the wiring; the depletion charge below threshold only adds
to the lower bound.
The table compares the bounds with the Liberty.

| Corner | Lower bound | Upper bound | Liberty `capacitance` |
|---|---|---|---|
| `typ_3p3V_25C`, 3.3 V | 11.7 + 1.2 = 12.9 fF | 15.5 + 1.2 = 16.7 fF | 13.30 fF |
| `slow_3p0V_125C`, 3.0 V | 11.4 + 1.2 = 12.6 fF | 16.7 fF | 12.73 fF |

Half or twice the figure (6.6 fF or 26.6 fF at the typical corner) would
lie far outside the bounds. The overlap capacitance (about 1.4 fF from the
model's `lov`) is left out of the upper bound, which still holds.

**Leakage.** In the state A = 1, Y is low and the pMOS pair is off with
3.3 V across it; in A = 0, the nMOS pair is off. A deck with only the off
pair of each state, their lines copied from the extracted netlist, gave
the drain currents at a DC operating point (`op`, typical corner, kit's
`cornerMOShv.lib mos_tt`, 25 C), and the Liberty's leakage is VDD times
that current. The deck is below; it was run once by hand at commit
70271dd and is not a test.

    * inv_hv leakage by device: the off pair of each state alone
    .lib cornerMOShv.lib mos_tt
    .temp 25
    X0 y1 g1 vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
    X1 vdd g1 y1 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
    vy1 y1 0 0
    vg1 g1 0 3.3
    X2 0 g0 y0 0 sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
    X3 y0 g0 0 0 sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
    vy0 y0 0 3.3
    vg0 g0 0 0
    vdd vdd 0 3.3
    .control
    op
    print i(vy1) i(vy0)
    .endc
    .end

| State | Off pair | Drain current | x 3.3 V | Liberty |
|---|---|---|---|---|
| A = 1 | pMOS | 378.13 fA | 1.2478 pW | 1.24785 pW |
| A = 0 | nMOS | 41.936 fA | 0.13839 pW | 0.138389 pW |

The states are not swapped (they differ ninefold) and the unit is right.
Without `pre_layout=0`, as in a schematic netlist, the model takes its own
junction sizes and the pMOS pair gives 837.3 fA (2.76 pW), 2.2 times the
extracted figure: the reason that characterisation reads the extracted
netlist.

### 6.10 Tests of the characteriser

`tests/char.test` tests `tcl/char.tcl`, `tcl/liberty.tcl`,
`tcl/specify.tcl` and `tcl/libtable.tcl`, with inputs in
`tests/cases/char/`. The table lists what its sections check.

| Section | Checked |
|---|---|
| 1. Cell files | `inv_hv`'s pins, arcs, states and grid; the 5 fF to 30 fF workload inside the load axis; an arc from an unknown pin, an undriven input, an arc against its sense, a load axis that turns back, a cell file that sets its own grid, a file that is not Tcl and a missing file all fail; the settling time of `inv_hv` (300 ps, the default) and of `diff2cmos_hv` (1200 ps); a settling time that is not a number and one of 0 fail, one of 0.001 ps is read; the span of a point against hand values at 300 ps and 1200 ps |
| 2. Corners | both corners of the locked limits with their model sections; a garbled line, a corner without `vdd` and no corner fail |
| 3. Arc results | a full set read; a missing figure, a figure that is not a number and a figure of a point just past the grid's last point fail; an output 1.1 % of VDD short of its rail at the end fails and 0.9 % passes; the sign of the input charge of each edge |
| 4. Worst of two | rise and fall capacitance, each the greater in turn, and the Liberty's `capacitance` in both orders; midpoints just past both bounds (5.01 %, 2.01 ps) miss, at either bound do not; a miss outranks a larger error within bounds in both orders; the nearer to its bounds of two within them, in both orders |
| 5. Interpolation | grid points and a centre against hand values; a point just past the last transition, just past the last load and just before the first load is refused |
| 6. ngspice on stand-ins | `switch_inv.spice` (ideal switches, 1 kohm, 10 fF on A, 1 Mohm leak): delay 6.93 ps, transition 13.86 ps and 27.73 ps, capacitance 10 fF, leakage 10.89 uW, internal energy within 5 fJ of zero against 109 fJ of C V^2; an output that never switches, a garbled stand-in and a deck whose last figures are never printed all fail; `switch_diff.spice` with `char/diff2cmos_hv.tcl` (ideal switches on the sign of A - A_b, 1 kohm, 10 fF on A and 20 fF on A_b, 1 Mohm leak and 1 uS and 2 uS sources that draw VDD - A and VDD - A_b from VDD) at `diff2cmos_hv`'s levels: delay 6.93 ps within a time step, transition 13.86 ps and 27.73 ps, input charge 4.95 fC and 9.9 fC over the 0.495 V swing (33 fC and 66 fC from rail to rail), leakage 12.52 uW and 14.16 uW, and the cell group of `fulldiff::char_cell` with both pins' levels as comments and 10 fF and 20 fF |
| 7. Liberty, specify and tables | a written cell group read back; an open string, an open group and a short row fail; specify puts rise and fall in their places, replaces its own block, refuses a point past the table and a library without the cell; table lookups at a grid point and a centre against hand values, a load past the table, a missing arc and other units fail |
| 8. `fulldiff char` | an unknown cell, a cell without a char file and a bad `-jobs` end with one line; a run that fails removes the stale library from `build/lib/`; the function values that the leakage states' outputs are held to, and a function of a pin with no level, which fails; limits that give a pin three levels end the run with one line |
| 9. Input levels | `diff2cmos_hv`'s levels in the locked limits and at both corners, none for `inv_hv`, output pins only for `cmos2diff_hv`; a good table of strings, numbers, a trailing comma in an array and a comment; seven garbled tables (`tests/cases/char/garbled_levels.txt`), a line that is not key = value, a `[[cell]]` without a name or with an unquoted one, two tables of one cell, three levels and one, an unknown name and Tcl text in a level (not run) all fail; levels against hand values (1/2 is a half), and ones that are no expression or divide by zero fail; a low equal to its high or above it fails, one 1 mV below passes; a level 1 mV past VDD or below 0 fails, the rails and `vdd - 0.1 + 0.1` pass; output levels are left out and a pin the char file lacks fails; arc decks ramp the pair between its levels in both arcs and at the slow corner, with the delay from the middle of A's swing (3.0525 V, 2.775 V) to 50 % of VDD; a side pin at its low and its high; the static deck's level of each input in each state; `inv_hv` still from 0 to 3.3 V with the delay from 1.65 V; capacitance over the swing against hand values (4.95 fC over 0.495 V is 10 fF), a zero or missing swing fails; the Liberty comment on a pin with levels and none on one without; the header line |

The delay of the switch stand-in is read 0.2 ps short of 0.693 RC (the
switch turns at the step after the crossing), within the 0.5 ps the test
allows; a swapped edge or a 10 % to 90 % transition (21.97 ps) would be
far outside. The delay of the differential stand-in is held to one time
step (1.2 ps) of 0.693 RC, as its switch turns at the step after the
crossing: it was read 0.43 ps long at the first point and 0.57 ps short
at 0.05 ns and 10 fF.
