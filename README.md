# fulldiff

fulldiff builds the two-input XOR/XNOR in three rival current-mode
topologies (DyCML, MCML and SiGe HBT CML) on IHP SG13G2 at 3.3 V, in a small
thick-oxide cell library named `fulldiff_hv`, and compares them after
extraction for the XOR of a 3.3 V phase-detector path. The plan is the
project's architecture document; the specification is the locked
`signoff/fulldiff.limits.toml`.

## 1. State

This table lists what is built so far.

| Part | State |
|---|---|
| Row template (`layout/template.tcl`, `doc/template.md`) | drawn: site 1.44 um (3 Metal2 tracks), row 5.04 um (12 Metal1 tracks), DigiBnd over every cell |
| `inv_hv` | schematic, symbol, layout, LEF, Liberty at both corners, Verilog with specify delays; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs pass in signoff; datasheet `doc/inv_hv.md` |
| `dycml_xor2_hv` | schematic, symbol, layout (block of two rows), LEF, Verilog, bench `bench/dycml_xor2.sp`; drc, lvs, pex, lef, original and logic pass, and its swing, droop and delay rows hold at both corners; datasheet `doc/dycml_xor2_hv.md` |
| `mcml_xor2_hv` | schematic, symbol, layout (block of two rows), LEF, Verilog, bench `bench/mcml_xor2.sp` with `bias_hbt` in the deck; drc, lvs, pex, lef, original and logic (with `bias_hbt` as fixture) pass, and its swing, droop and delay rows hold at both corners; datasheet `doc/mcml_xor2_hv.md` |
| `cml_xor2_hbt` | npn13G2 Gilbert XOR2 with rsil loads, tail at 1.03 mA; schematic, symbol, layout (block of six rows, the kit's npn13G2, rsil in bars, ThickGateOx off every npn13G2), LEF, Verilog, bench `bench/cml_xor2_hbt.sp` with `bias_hbt` in the deck; drc, lvs, pex, lef, original and logic (with `bias_hbt` as fixture) pass, and its eleven rows hold, breakdown at 3.6 V cold and hot included; every npn13G2 in `reports/hbt_vce.md`; datasheet `doc/cml_xor2_hbt.md` |
| `diff2cmos_hv` | current-mode to CMOS converter, input pair with pMOS triode loads and cross-coupled input clamps, pMOS pull-up and mirrored pull-down, output inverter; schematic, symbol, layout (row cell, 15 sites), LEF, Liberty at both corners, Verilog with specify delays, bench `bench/diff2cmos.sp`; drc, lvs, pex, lef, original, abutment, logic, liberty and arcs pass, and the routed block uses it; its delay row is missed at the slow corner (700.0 ps against 600 ps, in `signoff/pending`); it converts from -40 C to 125 C at 3.0 V to 3.6 V with every MOS process of the kit, which the project's row `diff2cmos_cold_delay` in `signoff/fulldiff.toml` holds at -40 C; datasheet `doc/diff2cmos_hv.md` |
| `bias_hbt` | PTAT plus CTAT reference, every resistor rppd; schematic, symbol, layout (block of four rows, ThickGateOx over its MOS only, the kit's npn13G2 in a 3 x 3 array about Q1), LEF, Verilog ports, bench `bench/bias.sp`; drc, lvs, pex, lef and original pass, and its Vce and reverse VBE rows hold at both corners and at 3.6 V cold and hot; datasheet `doc/bias_hbt.md` |
| Characteriser (`fulldiff char`, `char/`) | Liberty of the row cells with a char file (`inv_hv`, `diff2cmos_hv`), `lib/fulldiff_hv_typ_3p3V_25C.lib` and `lib/fulldiff_hv_slow_3p0V_125C.lib`, from the extracted netlists, each input driven between the levels that the locked limits give its pin (`doc/measurements.md`, section 6) |
| Faults | A and A_b swapped, and C1's only contact removed, in `dycml_xor2_hv`, and the HBT tail resistor drawn 0.51 um wide in `cml_xor2_hbt`: all caught by signoff's lvs; load and transition axes swapped in a Liberty table: caught by signoff's arcs |
| Routed block (`block/`, `doc/block.md`) | 35 `inv_hv` and one `diff2cmos_hv` placed and routed by OpenROAD and streamed by Magic; signoff's routed drc, lvs and use of both cells pass; the five row cells not drawn yet stand in `signoff/pending` |
| Every other cell, their benches and Liberty | not built yet; each stands in `signoff/pending` |

## 2. Commands

Two commands set up and run everything on a fresh machine:

    make          # every view of every drawn cell, Liberty, and the routed block, under build/
    make test     # the project's tests, the XOR check, then signoff

The project's own command is `bin/fulldiff` (put `bin/` on `PATH` to type
`fulldiff`):

    bin/fulldiff netlist CELL    # xschem/CELL.sch  -> build/netlist/CELL.spice
    bin/fulldiff layout CELL     # layout/CELL.tcl  -> build/gds, build/lef, build/mag
    bin/fulldiff lvs CELL        # signoff's lvs, this cell's lines from its report
    bin/fulldiff char [CELL ...] # char/CELL.tcl    -> build/lib/fulldiff_hv_CORNER.lib
    bin/fulldiff breakdown       # every npn13G2 of cml_xor2_hbt -> reports/hbt_vce.md

Bad input (an unknown cell, a kit other than ihp-sg13g2, a missing
`PDK_ROOT`, `HOME` or tool, an xschem or Magic error) ends the command with
one line `fulldiff: ...` and exit status 1. Each run works in a folder of its
own under `build/run/`, sets `PDK=ihp-sg13g2` for the kit's files and creates
`$HOME/.xschem` when it is missing.

`fulldiff char` characterises each cell that has a file `char/CELL.tcl`
(default: all of them) at every corner of the locked limits, on the netlist
that `signoff extract` writes, each input between the levels that the
limits' `[[cell]]` table gives its pin (rail to rail where it gives none), one ngspice session an arc and part (the
grid, and the centres of its cells) spread over `nproc` workers (`-jobs
N`), and prints its time. It writes `build/lib/`; `make lib` copies the
libraries into the committed `lib/`, which signoff's `[[corner]]` entries
read and its rebuilt check holds equal to a fresh build. The plan names
`lib/` as the command's output; the copy step keeps the committed file
apart from the fresh one, as for LEF. `make specify` writes the Verilog
specify delays of each characterised cell from the committed typical
Liberty into `build/verilog/` (`tcl/specify.tcl`), and `make verilog`
copies them into `verilog/`.

`fulldiff breakdown` runs `bench/cml_xor2_hbt.sp` on the extracted
`cml_xor2_hbt` and `bias_hbt` (`-schematic`: their xschem netlists) at
each corner of the locked limits and at the supply and temperatures of
the rows `cml_xor2_hbt_vce_cold` and `cml_xor2_hbt_vce_hot`, with inputs
low at 0.85 and 0.80 of VDD: twelve ngspice runs under `build/run/breakdown/`
on `nproc` workers (`-jobs N`). It writes the Vce, reverse VBE and forward
VBC of each npn13G2 at each condition to `reports/hbt_vce.md` (`-out
FILE`), marks every value past its limit, and exits 1 after writing it
when a Vce is over 1.4 V or a reverse VBE over 1.0 V; forward VBC over
0.3 V is marked only. `make breakdown` runs it.

`make tail-study` runs `signoff sim` on `cml_xor2_hbt`'s schematic
netlist with its loads, tail and bleed resistors scaled (other tail
currents) or its followers' resistors doubled (half their current),
through the configuration variable `hbt_netlist` (`-D`), and writes the
energy, delay at 10 fF, their product and every row that a point misses
to `build/study/tail_study.md` (`tcl/tail_study.tcl`; datasheet of
`cml_xor2_hbt`, section 4).

Other targets: `make block` places and routes the block of row cells with
OpenROAD (`block/route.tcl`) and streams its GDS with Magic
(`block/stream.tcl`) into `build/block/`, printing its figures;
`make lef` copies fresh LEF views into `lef/` (committed),
`make xor` lays out every cell twice and XORs the GDS files layer by layer,
`make site-probe` redraws the probe cells that set the site width
(`doc/template.md`, section 3), `make c1-charge` prints the charge of the
MOS capacitor C1 against its voltage at both corners (`bench/c1_charge.sp`).

The benches under `bench/` are plain ngspice decks that signoff runs on the
extracted cells for the rows of the specification; to print one while
designing, `signoff sim signoff/fulldiff.toml dycml_xor2 --corner
typ_3p3V_25C` (likewise `mcml_xor2`, `cml_xor2_hbt`, `bias` and `diff2cmos`). Their figures are defined
once in `doc/measurements.md`.

## 3. Tools

The project needs, on `PATH`: tclsh with tcllib, xschem, Magic 8.3, netgen,
ngspice, OpenROAD, KLayout with its Python module (`PYTHON_EXE`), pytest,
and the machine's sign-off command `signoff`. `PDK_ROOT` must hold `ihp-sg13g2`.
`.ci/run` installs tcl, tcllib and make from Debian's packages and pytest
from PyPI, and fails at once when one of the other tools is missing.

`signoff` is the project's sign-off. The project writes no check that it
makes. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints.
No release is cut while that list holds a row.

## 4. Tests

`make test` builds every view, the Liberty files (the stage `char`, with a
budget of 300 s) and the routed block, then runs the
tcltest suites in `tests/` (`tclsh tests/all.tcl`): `tests/fulldiff.test`
for the command, `tests/bench.test` for the benches' measuring code with
its stand-ins in `tests/cases/` (`dycml_xor2/`, `mcml_xor2/`, `cml_xor2_hbt/`, `bias/`, `diff2cmos/`), `tests/breakdown.test` for the breakdown report, `tests/tail_study.test` for the tail study, `tests/char.test` for the characteriser,
the Liberty reader and the specify generator with their cases in
`tests/cases/char/`, and `tests/block.test` for the block's
scripts with their cases in `tests/cases/block/`. It then runs pytest
(`tests/test_gds_xor.py`) and the XOR check on two fresh layouts of every
cell, prints `signoff/pending`, and ends with `signoff run
signoff/fulldiff.toml`, whose verdict is the last line. `.ci/run` calls it
with an empty `HOME` allowed and fails on SIGNOFF FAIL.

The CI time on this machine is given in section 5: well inside the 60-minute
bound.

## 5. Figures

Each figure names the command and commit that made it.

| Figure | Value | Command, commit |
|---|---|---|
| CI time, 8 cores | 718 s (install 9 s, views 10 s, char 52 s, block 3 s, tcltest 24 s, pytest 10 s, XOR 20 s, signoff 590 s); the signoff stage holds the benches of `mcml_xor2_hv`, `cml_xor2_hbt`, `bias_hbt` and `diff2cmos_hv` (the project's cold row of `diff2cmos_hv` among them), 20 mismatch samples each of the three XORs, and the Liberty fault, whose `make lib` characterises both cells again (its faults check took 331 s); the whole run holds the plan's 15 minutes | `HOME=$(mktemp -d) bash .ci/run` in a fresh clone with shared/ beside it, commit 0fc1db1 |
| CI time, 2 cores | 1239 s (install 5 s, views 12 s, char 152 s, block 4 s, tcltest 24 s, pytest 11 s, XOR 19 s, signoff 1012 s, over the 600 s that the Makefile prints as its stage budget); the whole run holds the plan's 45 minutes | `taskset -c 0,1` on the same command, commit d7b6449 |
| Site width | 1.44 um, 3 Metal2 tracks | `make site-probe`, commit 170ea5e (`doc/template.md`, section 3) |
| Row height | 5.04 um, 12 Metal1 tracks, with DigiBnd; 5.46 um, 13 tracks, without | `make site-probe` and `make test`, commit 170ea5e (`doc/template.md`, section 4) |
| `inv_hv` area | 14.515 um2 (2.88 x 5.04) | `signoff run signoff/fulldiff.toml`, figure `inv_hv.area_um2`, commit 0db6322 |
| `dycml_xor2_hv` area | 299.59 um2 as signoff's figure (its ThickGateOx 0.435 past the outer rails counted); LEF size 27.36 x 10.08 (275.8 um2) | `signoff run signoff/fulldiff.toml`, figure `dycml_xor2_hv.area_um2`, commit 0584f8c |
| `dycml_xor2_hv`, 30 fF, weak inputs | least swing 27.1 % typical, 20.3 % slow; droop 2.33 %, 2.92 %; delay 298 ps, 412 ps | `signoff sim signoff/fulldiff.toml dycml_xor2 --corner CORNER`, commit ab7bc7b (`doc/dycml_xor2_hv.md`, section 5) |
| `mcml_xor2_hv` area | 346.9 um2 as signoff's figure (ThickGateOx counted); LEF size 31.68 x 10.08 (319.3 um2) | `signoff run signoff/fulldiff.toml`, figure `mcml_xor2_hv.area_um2`, commit 189cf6b |
| `mcml_xor2_hv` with `bias_hbt`, 30 fF | least swing 17.22 % typical, 21.73 % slow (weak inputs); droop 1.28 %, 4.63 % (weak); delay 328 ps, 520 ps (the B edges) | `signoff run signoff/fulldiff.toml`, commit afa057c (`doc/mcml_xor2_hv.md`, section 5) |
| `mcml_xor2_hv`, 10 fF, full inputs | delay 255 ps typical, 396 ps slow; energy 2704 fJ, 1994 fJ per 2.5 ns, of which `bias_hbt` 768 fJ, 579 fJ | the same |
| `cml_xor2_hbt` area | 1870.3 um2 as signoff's figure; LEF size 60.48 x 30.24 (1828.9 um2) | `signoff run signoff/fulldiff.toml`, figure `cml_xor2_hbt.area_um2`, commit dce69c3 |
| `cml_xor2_hbt` with `bias_hbt` | least swing 16.16 % (slow, 20 uA pushed in), largest 18.95 % (typical, 20 uA drawn); droop 1.63 %; delay at 30 fF 28.3 ps typical, 46.2 ps slow; at 10 fF 19.9 ps and 30.1 ps, energy 12896 fJ and 7032 fJ per 2.5 ns (bias 768 fJ, 580 fJ); worst Vce 1.331 V (tail, 3.6 V, 125 C), reverse VBE 0.082 V, input current 2.18 uA | the same (`doc/cml_xor2_hbt.md`, section 5) |
| `cml_xor2_hbt`, every npn13G2 | worst Vce 1.331 V (Q7, slow process, 3.6 V, 125 C), reverse VBE 0.082 V (Q2, typical process, 3.6 V, 125 C), forward VBC 0.743 V (Q1, typical process, 3.6 V, -40 C) | `make breakdown`, commit 3db1f32 (`reports/hbt_vce.md`) |
| One run of `bench/cml_xor2_hbt.sp` on the extracted cell | 15 s on one thread with KLU, 80 s with ngspice's default solver | one-off timing of signoff's deck of the typical corner, 10 fF, commit 7788fcf (`doc/measurements.md`, section 3.1) |
| `bias_hbt` area | 1139 um2 as signoff's figure; LEF size 54.72 x 20.16 (1103.2 um2) | `signoff run signoff/fulldiff.toml`, figure `bias_hbt.area_um2`, commit afa057c |
| `bias_hbt` | Vce at most 0.826 V (3.6 V, -40 C), reverse VBE at most 0 V; replica tails 138 uA (MCML) and 596 uA (HBT) typical, 115 uA and 345 uA slow; started at every condition and in 20 mismatch samples | the same, and `signoff sim signoff/fulldiff.toml bias --samples 20` (`doc/bias_hbt.md`, section 5) |
| `dycml_xor2_hv`, 10 fF, full inputs | delay 169 ps typical, 324 ps slow; energy 631 fJ, 496 fJ (clock 331 fJ, 262 fJ) | `signoff run signoff/fulldiff.toml`, commit 189cf6b |
| One run of `bench/dycml_xor2.sp` on the extracted cell | 3.0 s on one thread | one-off timing of signoff's deck of the typical corner, 10 fF, commit ab7bc7b |
| Routed block | 35 `inv_hv` and one `diff2cmos_hv`, die 48.96 x 40.32 um, core utilisation 50.6 %, signal wire 569.0 um on Metal2 and Metal3; signoff's routed drc, lvs (83 devices) and use of both cells pass | `make block` and `signoff run signoff/fulldiff.toml --only routed`, commit a50b098 (`doc/block.md`, sections 5 and 6) |
| `diff2cmos_hv` area | 108.86 um2 (21.60 x 5.04, 15 sites) | `signoff run signoff/fulldiff.toml`, figure `diff2cmos_hv.area_um2`, commit a50b098 |
| `diff2cmos_hv`, worst edge | at 10 fF 367.9 ps typical and 542.0 ps slow (full inputs), 404.8 ps and 593.7 ps (weak); at 30 fF 438.2 ps and 648.1 ps (full), 479.2 ps and 700.0 ps (weak), missing 600 ps at the slow corner; at -40 C, 3.0 V to 3.6 V, at most 590.6 ps (row `diff2cmos_cold_delay`); duty-cycle distortion at 30 fF +26.6 ps typical, -8.1 ps slow; static current 452.1 uA (Y = 0) and 597.0 uA (Y = 1) typical, 242.7 uA and 343.0 uA slow | `signoff sim signoff/fulldiff.toml diff2cmos --at cl=10f,30f --at in_hi=1.0,0.95`, commit a50b098 (`doc/diff2cmos_hv.md`, section 5) |
| `fulldiff char`, `inv_hv` and `diff2cmos_hv`, both corners | 55.9 s on 8 workers | `bin/fulldiff char -jobs 8`, commit 43e1ec7 (`doc/measurements.md`, section 6.7) |
| `fulldiff char inv_hv`, both corners | 4.2 s on 8 workers, 10.6 s on 2, 24.3 s on 1 (`signoff extract` included) | `bin/fulldiff char [-jobs N]`, commit 70271dd (`doc/measurements.md`, section 6.7) |
| `inv_hv` at 18.6 ps input transition, 10 fF | delay 47.9 ps rising, 43.0 ps falling (typical); 71.8 ps, 64.5 ps (slow); input 13.30 fF | `tclsh tcl/libtable.tcl`, commit 70271dd (`doc/inv_hv.md`, section 3) |
