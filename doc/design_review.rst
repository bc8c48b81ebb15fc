.. ----------------------------------------------------------------------
.. design_review.rst -- review findings, their fixes and their tests
.. ----------------------------------------------------------------------

================================
fulldiff_hv design review table
================================

1. Scope
========

This is the project's own review table for the ``fulldiff_hv`` library, one
row per finding, each with its fix and the test or run that covers it.
Findings R1 to R10 come from the first review of the plan (the design review,
section 1). Cases C1 to C4 come from a second review of the plan, filed as
issue 5 (the design review, section 2); they were found by hand calculation,
and their rules are now rows of the locked specification. Findings R11 to R14
come from the review of the amended plan (the design review, section 3), which
probed four faults with schematic ngspice runs on the kit's models. That
review came after the second one, so R11 to R14 follow C1 to C4. Finding R15
comes from the review of the first work orders (the design review, section
4). Findings D1 to D3 come from the work on ``dycml_xor2_hv`` (issue 7),
D4 from issue 34, and
B1 from the work on the routed block (issue 8). That work changed the
plan's placement, so it had a fresh review by a helper that saw only the
work order and the plan; the helper read the block's files at commit
1b3f716, before ``block/finish.tcl`` existed, and ran its own placement
cases. Findings B2 to B7 are that review's B-R1 to B-R6. Findings L1 to
L5 come from the work on ``fulldiff char`` (issue 9). Findings R16 and
R17 come from the review of the first work orders (the design review,
section 4) and have their rows now, with ``bias_hbt``; findings M1 to M8
come from the work on ``mcml_xor2_hv`` and ``bias_hbt`` (issue 10), which
keeps the plan's data flow and commands and changes no part of the
architecture. Findings M9 to M12 come from the work that made
``bias_hbt`` a current-summing (PTAT plus CTAT) reference of rppd alone,
which changes the cell only. Findings H1 to H7 come from the work on
``cml_xor2_hbt`` (issue 11). Findings V1 to V4 come from the work on
``diff2cmos_hv`` (issue 12), which keeps the plan's data flow and
commands; its one addition to ``fulldiff char``, a cell's own settling
time, is stated in V4, and had no fresh-helper review, since it changes
no part of the architecture. Before that work settled its bias and its
bleed, a helper that saw only the requirements, the plan and the
proposed changes with their probe figures (a loop of rppd and rhigh in
``bias_hbt``, one bleed between the lower collectors, the first sizes)
read them against the plan and ran schematic probes of its own; its A1-1 refused the rhigh loop and led to M9 and M10, its
A1-2 is M11, its A1-6 led to the start-up check of M12, and H2, H5, H6
and H7 are its A3-1, A3-2, A1-3 and A3-3. That work keeps the
plan's data flow and departs from the plan's wording in two details, both
stated in the README: the command writes ``build/lib/`` and ``make lib``
copies it into the committed ``lib/``, as for LEF, so that signoff's
rebuilt check compares two files; and each arc has a second ngspice
session for the centres of its grid (L1).

2. Findings and cases
=====================

The table below gives each finding and case in the order of the reviews: R1
to R10, C1 to C4, R11 to R17, then D1 to D3, B1 to B7, L1 to L5 and M1
to M12, H1 to H7, V1 to V5, and D4. The severities of
the R and C rows are those of the design review. Those of D1 to D3 are set
here: medium where a binding row failed or a printed figure was wrong, low
where the bench could take a figure from the wrong pair. B1 is high, as R15
is, because the block fails drc; B2 to B7 keep the fresh review's. L1, L2,
L4 and L5 are medium because a table or a leakage figure would be wrong
without a failing check, L3 low because only a reader's handling is at
stake. M1 to M5 and M8 are medium where a binding row could pass a wrong
cell or fail a right one, M6 and M7 low where only a printed figure or a
probe is at stake; M9 and M12 are high because a rival could not meet its
swing rows or a bias cell could stay off, M10 and M11 medium. H1 is
high because a breakdown row would fail, H2 to H4 and H6 medium where a
check or a run could mislead or a row could fail outside the
specification's corners, H5 and H7 low where only a printed figure is at
stake. V1 is high because a binding row fails, V2 to V4 low where only a
printed figure or a reader's use of a file is at stake, and V5 (issue 33)
high because the cell did not convert; D4 is medium, as a binding row
fails only under a drive that the bench does not apply. The figures of
``diff2cmos_hv`` are those of ``signoff sim signoff/fulldiff.toml
diff2cmos`` on the extracted netlist at commit a50b098 (the datasheet of
``diff2cmos_hv``, section 5). The figures of ``cml_xor2_hbt`` are those that ``signoff run
signoff/fulldiff.toml`` printed on the extracted netlist (the
datasheet of ``cml_xor2_hbt``, section 5). Plan
steps are those of the fulldiff architecture, section 11. A "covered by"
entry names only what exists in the work tree now, and says "not yet" for
the rest, with its key in ``signoff/pending`` where it has one. The figures of ``dycml_xor2_hv`` are
those that signoff's spec check printed on the extracted netlist
(``signoff sim signoff/fulldiff.toml dycml_xor2 --corner CORNER``, commit
ab7bc7b), as in the dycml_xor2_hv datasheet, section 5, unless an entry
names a one-off run; those of ``mcml_xor2_hv`` and ``bias_hbt`` in rows
M1 to M8 are signoff's at commit 189cf6b (``signoff run
signoff/fulldiff.toml``), and in rows M9 to M12 signoff's at commit
afa057c, as in their datasheets, section 5.

.. list-table:: Findings, fixes and coverage
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - DyCML high output droops. At 30 fF with inputs at the minimum swing,
       both branches conduct until the virtual ground passes about 1.8 V, so
       the losing output falls by about 0.2 V. The cross-coupled pMOS see a
       VSG at or below \|VTP\| and cannot restore it within the 1.25 ns
       evaluation. A swing row that reads only the low output passes a
       collapsed differential.
     - high
     - A binding droop row (high output within 5 % of VDD) beside the swing
       row, and the output 1 level at 95 % of VDD, both in the locked
       specification. The C1 study takes a two-sided charge balance, and the
       swing is sized so the latch has overdrive. The 20 % target is printed
       only.
     - Now: the rows ``dycml_xor2_swing`` and ``dycml_xor2_droop`` pass at
       both corners, at 5 fF and 30 fF, with full and weak inputs (signoff's
       spec check on the extracted netlist), and signoff's logic check of
       ``dycml_xor2_hv`` passes with the locked levels (output 0 at least
       15 % below VDD, output 1 within 5 % of VDD). The latch is 2 x 1.5 um
       / 0.5 um sg13_hv_pmos a side. The largest droop is 2.92 % (slow
       corner, 30 fF, weak inputs). A first layout with the Y and Y_b Metal2
       buses side by side (2.45 fF between them) gave 6.04 % there; the
       buses were parted by the n1/n2 bus and the capacitor C1 narrowed from
       4.5 um to 3.5 um, which gave 2.92 % (D1). Not yet: the C1 study (plan
       step 9), listed as ``plan:study:c1_sizing``.
   * - R2
     - C1 study premise inverted. The plan had the virtual ground below VTN;
       its own equations give VDD - Vswing (2.64 V) or VDD - VTN(body). A
       probe with an ideal 7.5 fF capacitor ended at 2.21 V with a 16 %
       swing. A capacitance taken at one bias misstates the charge of a MOS
       capacitor swept from 0 V to 2.2 V.
     - high
     - The plan's text is corrected (the fulldiff architecture, section 7:
       the virtual ground ends near 2.2 V to 2.6 V). C1 is Q(VC1)/VC1 from a
       simulated sweep, for both orientations of the MOS capacitor.
     - Now: ``bench/c1_charge.sp`` gives Q(VC1) and Q(VC1)/VC1 for both
       orientations at both corners (``make c1-charge``). For the cell's C1
       (sg13_hv_nmos, 2 fingers, 3.5 um / 2 um, gate on ``vgnd``)
       Q(2.0 V) = 50.2 fC, so C1 = 25.1 fF at the typical corner (49.1 fC
       and 24.6 fF at the slow corner); the other orientation (gate at VDD)
       gives 76.6 fC and 38.3 fF at the typical corner. The virtual ground
       ended at 1.98 V to 2.00 V at the typical corner with 10 fF loads
       (one-off run). Not yet: the C1 study (plan step 9), which prints
       predicted against extracted swing and droop and gates nothing, listed
       as ``plan:study:c1_sizing``.
   * - R3
     - HBT breakdown against swing. In the upper quad Vce(off) = Vce(on) +
       Vswing, and the input crossing adds about half the input swing. At the
       20 % swing Vce(off) reaches 1.47 V, over the 1.4 V row. An emitter
       follower as the upper shift, or an npn sink under a node near 2.7 V,
       breaks the row as well.
     - high
     - Upper-pair shift resistive and below one VBE; forward VBC up to
       0.3 V accepted and printed (``cml_xor2_hbt_vbc``); an rsil sink
       wherever an npn13G2 would see more than 1.4 V; the 20 % swing printed
       only.
     - Now, for ``cml_xor2_hbt``: A drives the upper quad unshifted, the
       followers' sinks are rsil, and ``cml_xor2_hbt_vce`` holds at
       1.200 V at most (typical, input low at 80 % of VDD); the forward
       VBC of the upper quad, 0.64 V, is printed against 0.3 V
       (``cml_xor2_hbt_vbc``, missed, printed only); every device at every
       condition in ``reports/hbt_vce.md``.
   * - R4
     - Breakdown judged only at mild corners, and not in the bias cell. VBE
       is highest at 3.6 V and -40 C, about 0.13 V over typical, so 1.35 V
       typical becomes about 1.48 V. The Vce row named only
       ``cml_xor2_hbt``. A 20 % band on an rsil-set bias current fails at the
       slow corner, where the current falls about 40 %.
     - high
     - Vce and reverse VBE rows at 3.6 V and -40 C, Vce rows for
       ``bias_hbt`` at both, all in the locked specification; sg13_hv_pmos
       allowed in ``bias_hbt``; the bias current band printed only
       (``bias_current``). The swing rows bind the product of current and
       load.
     - Now: ``cml_xor2_hbt_vce_cold`` (1.295 V at most, slow process),
       ``cml_xor2_hbt_vbe_reverse_cold``, ``bias_vce_cold`` and
       ``bias_vbe_reverse_cold`` hold at 3.6 V and -40 C on the extracted
       cells; ``bias_current`` is printed (missed). The swing rows bind the
       product of current and load: ``cml_xor2_hbt_swing`` 16.16 % and
       ``cml_xor2_hbt_swing_max`` 18.95 %.
   * - R5
     - Tapped fill cannot fit a 0.48 um site. Every cell holds ntap1 and
       ptap1, and ntap1 needs 1 um (NBL.a). A one-site fill breaks NW.a and
       TGO.f, and the placer leaves one- and two-site gaps, so the routed
       block fails DRC.
     - high
     - The site is the narrowest tapped cell rounded up to whole Metal2
       tracks. Tapped probe cells (rails, ptap1, ntap1) measured it: 2
       tracks (0.96 um) fail NBL.a, Act.d and pSD.k; 3 and 4 tracks pass
       drc. Probes of different widths fail abutment, since their tap
       segments overlap only in part across a shared rail; one-site and
       two-site tap cells drawn with one segment per site passed drc and
       abutment beside ``inv_hv`` when the template was made. The site is 3
       tracks, 1.44 um, so every gap
       is a whole site that a tapped ``fill_hv`` fills. Taps are one
       identical segment per site, centred on the rail, so the taps of the
       rows above and below overlap exactly. ``tap_hv`` and ``fill_hv``
       both hold taps.
     - Now: the row template ``layout/template.tcl`` (site of 3 tracks);
       the probe cells of ``tests/cases/site_probe.tcl`` run through
       signoff's drc check (``make site-probe``, outside CI);
       signoff's abutment check of ``inv_hv`` in CI (``make test``).
       Not yet: ``fill_hv`` and ``tap_hv`` (plan step 11), listed as
       ``fulldiff:drc:fill_hv``, ``fulldiff:abutment:fill_hv``,
       ``fulldiff:drc:tap_hv`` and ``fulldiff:abutment:tap_hv``; the routed
       block (plan step 3), listed as ``fulldiff:routed:run``.
   * - R6
     - DyCML output into a static converter. During precharge Y = Y_b = VDD,
       outside the legal inputs of ``diff2cmos_hv``, so its output becomes a
       return-to-zero train and the phase figures are wrong.
     - medium
     - A clocked ``dycml2cmos_hv`` (the buffer of *Dynamic Current-Mode
       Digital Circuits*, section 2.5) with the phase-detector slice; DyCML's
       duty and phase figures are measured after it.
     - Not yet: ``dycml2cmos_hv`` and the phase-detector slice (plan step
       12), listed as ``plan:cell:dycml2cmos_hv`` and
       ``plan:block:phase_detector_slice``.
   * - R7
     - Toggle loop has no start-up. At power-up both outputs are precharged
       high, so the first inverter resolves on parasitic asymmetry, slowest
       at 2.5 V, and bisection converges on an arbitrary frequency.
     - medium
     - The thesis's two start-up nMOS; cycles counted after start-up; a
       bracket check (lower frequency passes, upper fails) before bisection.
     - Not yet: the toggle-loop study with ``dycml_inv_hv`` (plan step 9).
       The cell is listed as ``fulldiff:drc:dycml_inv_hv`` and its other
       keys, the study as ``plan:study:toggle_rate``.
   * - R8
     - A failed measurement looks like success. ngspice exits 0 when a
       ``.meas`` fails, so a missing delay at 30 fF would pass into a
       finished report, and in Monte Carlo a failed run would count as a
       design miss.
     - medium
     - Every command holds the figures it reads against the full list it
       expects and fails on a gap; reports are written under a temporary
       name and moved into place; failed Monte Carlo runs are listed apart
       from misses.
     - Partly now: ``bin/fulldiff`` fails with one line on a missing
       netlist or layout output or a missing tool (``tests/fulldiff.test``).
       ``bench/dycml_xor2.sp`` checks each of its measurements and, when one
       fails, exits with status 1 and prints no figure; a half-value
       crossing taken after the end of its evaluation is an error too (D3).
       Case 4.7 of ``tests/bench.test`` (outputs stuck at VDD) shows the
       failure. ``tcl/bench.tcl`` holds a run's figures against the full
       list it expects. ``fulldiff char`` holds every session against the
       full list of its points, kinds and pins, fails on ngspice's
       ``Error:`` line of a failed measurement, and removes the libraries
       of ``build/lib/`` when it fails (L4; ``tests/char.test`` cases 3.2,
       3.4, 6.3, 6.5 and 8.4). Not yet: the measurement-list checks of the
       other benches, and those of ``fulldiff sim`` (plan step 8), ``mc``
       (plan step 10) and the studies (plan step 9), listed as
       ``plan:command:sim``, ``plan:command:mc``, ``plan:study:c1_sizing``
       and ``plan:study:toggle_rate``.
   * - R9
     - Budgets do not close on 2 cores. 19 CPU-s a Monte Carlo run puts
       ``make mc-full`` at 2 hours on 8 cores and 8 hours on 2; the one-seed
       fault reran Monte Carlo twice inside CI; no stage had a 2-core budget.
     - medium
     - One extracted rival run under 4 s on one thread; the whole CI held to
       20 minutes on 8 cores, each stage printed against its budget; CI's
       Monte Carlo limited to the spread test with 20 runs; characterisation
       stepped with ``alterparam``.
     - Partly now: ``make test`` and ``.ci/run`` print each stage's time
       against its budget (35 s in all on 8 cores at commit 0584f8c, README
       section 5). One run of ``bench/dycml_xor2.sp`` on the extracted
       ``dycml_xor2_hv`` takes 3.0 s on one thread (``set num_threads = 1`` in the deck,
       steps of up to 5 ps; 10 s with 1 ps steps), under the 4 s of the
       budget (one-off timing on one machine, typical corner, 10 fF). Not
       yet: the spread test and ``plan:fault:mc_one_seed``, with
       ``fulldiff mc`` (plan step 10); ``alterparam`` stepping with
       ``fulldiff char`` (plan step 4, listed as ``fulldiff:liberty:run``).
   * - R10
     - HBT mismatch is not Pelgrom-scaled. The kit's npn13G2 mismatch is a
       fixed 10 % area sigma (``qarea``), so a Pelgrom estimate misjudges the
       HBT rival's spread.
     - low
     - The spread test's hand estimate uses the 10 % area sigma for the HBT
       rival.
     - Not yet: the spread test, with ``fulldiff mc`` (plan step 10), whose
       fault is listed as ``plan:fault:mc_one_seed``.
   * - C1
     - The HBT tail's worst Vce is at 3.6 V and hot, which no row ran. The
       tail collector sits about two VBE below VDD, so its Vce rises as VBE
       falls: 3.6 V - 2 x 0.7 V - 0.45 V = 1.75 V at 125 C, over 1.4 V,
       while every corner then specified passed.
     - high
     - The locked specification carries it: ``cml_xor2_hbt_vce_hot``,
       ``cml_xor2_hbt_vbe_reverse_hot``, ``bias_vce_hot`` and
       ``bias_vbe_reverse_hot`` run at 3.6 V and 125 C, held to 1.4 V of Vce
       and 1.0 V of reverse VBE. The tail's degeneration is set from this
       case (R13).
     - Now: ``cml_xor2_hbt_vce_hot`` holds at 1.331 V (the tail Q7, slow
       process, 3.6 V, 125 C) and ``cml_xor2_hbt_vbe_reverse_hot`` at
       0.082 V; ``bias_vce_hot`` and ``bias_vbe_reverse_hot`` hold, on the
       extracted cells. The tail's degeneration is set from this case
       (R13); ``reports/hbt_vce.md`` gives every device there.
   * - C2
     - No largest swing was set, so a legal driver could break down the HBT
       XOR. The levels bound a low only from above. At the 20 % target
       (0.72 V at 3.6 V) the off device sees 0.2 + 0.9 + 0.36 = 1.46 V; a
       ``cmos2diff_hv`` whose low is VSS meets its levels yet puts about
       2.7 V of reverse VBE on the HBT pair, where 1.0 V is allowed.
     - high
     - The locked specification carries it: ``cml_xor2_hbt_swing_max`` and
       ``cmos2diff_swing_max`` hold the largest swing to 20 % of VDD, and
       the HBT breakdown rows run with ``in_lo = [0.85, 0.80]``. The largest
       swing of DyCML and MCML is printed only (R12).
     - Now: ``cml_xor2_hbt_swing_max`` holds at 18.95 % (typical, 5 fF,
       20 uA drawn), and the HBT breakdown rows run with the input low at
       85 % and 80 % of VDD, on the extracted cell; ``dycml_xor2_swing_max``
       and ``mcml_xor2_swing_max`` are printed (R12). Not yet:
       ``cmos2diff_swing_max``, with ``cmos2diff_hv`` (plan step 11),
       listed as ``fulldiff:spec:cmos2diff_swing_max``.
   * - C3
     - Receivers were driven with a 15 % differential, high at VDD, but a
       passing driver may deliver only 10 %: high at VDD - 5 %, low at
       VDD - 15 %. At the slow corner that is 0.30 V against the 0.45 V of
       full inputs.
     - medium
     - The locked specification carries it: ``in_hi = [1.0, 0.95]`` on the
       swing, droop and delay rows of every receiver (``dycml_xor2_*``,
       ``mcml_xor2_*``, ``cml_xor2_hbt_*``, ``diff2cmos_delay``), held to
       the same limits as with full inputs.
     - Now: ``dycml_xor2_swing``, ``dycml_xor2_droop`` and
       ``dycml_xor2_delay`` pass at both corners with full and weak inputs.
       At 30 fF with weak inputs the least swing is 27.1 % typical and
       20.3 % slow, the droop 2.33 % and 2.92 %, the delay 298 ps and
       412 ps. ``mcml_xor2_swing``, ``mcml_xor2_droop`` and
       ``mcml_xor2_delay`` pass at both corners with full and weak inputs:
       the least swing is 17.97 % (typical, weak), the droop 4.20 % (slow,
       30 fF, weak), the delay 518 ps (slow, 30 fF, full; 511 ps weak).
       ``cml_xor2_hbt_swing``, ``cml_xor2_hbt_droop`` and
       ``cml_xor2_hbt_delay`` pass at both corners with full and weak
       inputs (the datasheet of ``cml_xor2_hbt``, section 5).
       ``diff2cmos_delay`` runs ``bench/diff2cmos.sp`` with full and weak
       inputs at both corners and is missed at the slow one: 700.0 ps
       with weak inputs and 648.1 ps with full ones at 30 fF (479.2 ps
       and 438.2 ps typical); row V1, listed as
       ``fulldiff:spec:diff2cmos_delay``.
   * - C4
     - The HBT XOR's resistive input shift draws DC current through its
       input pins (0.2 V across 2 kohm is 100 uA a pin), and no driver was
       tested with it. A current-mode driver with 3.3 kohm loads drops a
       further 0.33 V, twice the 0.165 V (5 % of 3.3 V) that the output 1
       level allows.
     - medium
     - The locked specification carries it: ``cml_xor2_hbt_input_current``
       holds every input pin to 20 uA either way, and the swing and droop
       rows of ``cmos2diff_*`` and ``cml_xor2_hbt_*`` sweep ``iload``
       (R14). In the plan the shift's current comes from inside the cell.
     - Now: ``cml_xor2_hbt_input_current`` holds at 2.18 uA at most (slow
       corner), a base current: the followers' shift takes its current
       from the cell; ``cml_xor2_hbt_swing`` (20 uA pushed in, 16.16 %) and
       ``cml_xor2_hbt_droop`` (20 uA drawn, 1.63 %) hold. Not yet: the
       rows of ``cmos2diff_hv`` (plan step 11), listed as
       ``fulldiff:spec:cmos2diff_swing``, ``fulldiff:spec:cmos2diff_droop``
       and ``fulldiff:spec:cmos2diff_swing_max``.
   * - R11
     - At a 30 % swing the npn13G2 Gilbert XOR passes 1.4 V. The input
       crossing adds about 0.46 times the input swing to the upper quad's
       Vce: a probe gave 1.58 V typical and 1.68 V at 3.6 V and -40 C with a
       0.3 V upper shift, and the lower pair reached 1.59 V when B toggled.
       A smaller upper shift lowers Vce only by forward-biasing VBC.
     - high
     - The largest swing is 20 % of VDD, and only on outputs that may reach
       an npn13G2 base (``cml_xor2_hbt``, ``cmos2diff_hv``); the HBT
       breakdown rows drive ``in_lo`` at 0.85 and 0.80. The topology stays
       an npn13G2 Gilbert pair; the shifts share the stack's voltage and the
       rows judge the result.
     - Now, for ``cml_xor2_hbt`` at the 20 % largest swing: every
       breakdown row holds with the input low at 85 % and 80 % of VDD;
       the upper quad reaches 1.14 V typical and 1.24 V at 3.6 V and
       -40 C, the lower pair 1.20 V and 1.30 V, all in
       ``reports/hbt_vce.md``. Not yet: ``cmos2diff_swing_max``, with
       ``cmos2diff_hv`` (plan step 11), listed as
       ``fulldiff:spec:cmos2diff_swing_max``.
   * - R12
     - One C1 cannot hold DyCML between 15 % and 30 %. Its swing falls
       roughly as 1/CL over a 6:1 load range: with an ideal C1 of 6 fF it
       was 15.0 % at 30 fF and 39 % at 5 fF, and no C1 from 4 fF to 14 fF
       fitted both ends.
     - high
     - DyCML and MCML outputs feed only MOS gates, which need no largest
       swing, so ``dycml_xor2_swing_max`` and ``mcml_xor2_swing_max`` are
       printed and gate nothing.
     - Now: signoff prints ``dycml_xor2_swing_max`` from
       ``bench/dycml_xor2.sp``: 41.7 % at the typical corner and 42.3 % at
       the slow corner at 5 fF with inputs at the least swing (low at 85 %
       of VDD), and 42.6 % and 43.2 % with the input low at 70 % of VDD.
       Not yet: ``mcml_xor2_swing_max``, with ``mcml_xor2_hv`` (plan step
       5); as a printed row it has no key, and the cell's binding rows are
       listed as ``fulldiff:spec:mcml_xor2_swing``,
       ``fulldiff:spec:mcml_xor2_droop`` and
       ``fulldiff:spec:mcml_xor2_delay``.
   * - R13
     - The planned tail fails at 3.6 V and 125 C: with 0.45 V of
       degeneration a probe's tail reached 1.56 V of Vce there.
     - high
     - The degeneration drop is set from the hot case, at least
       3.6 V - 1.4 V - 2 VBE(125 C), about 0.75 V. A probe with 0.8 V gave
       1.21 V and kept 0.61 V of headroom at 3.0 V and 125 C.
     - Now: ``cml_xor2_hbt_vce_hot``, 1.331 V at most (tail, slow
       process), with a drop of about 0.88 V typical over R3, which the
       current-summing ``bias_hbt`` holds over temperature (M9);
       ``bias_vce_hot`` holds. The tail keeps its headroom at 3.0 V and
       125 C: ``cml_xor2_hbt_swing`` holds there with weak inputs.
   * - R14
     - Input current may flow either way, but drivers were loaded one way.
       With the shift's current from inside the cell, the pin current is a
       difference and may flow out. A ``cmos2diff_hv`` of 150 uA into
       3.3 kohm at 3.0 V swings 18.7 % with 20 uA drawn, but 14.3 %, under
       the 15 % row, with 20 uA pushed in.
     - medium
     - ``iload`` is signed in every bench: the DC current drawn from each
       output, negative when pushed in. The rows of ``cmos2diff_hv`` and
       ``cml_xor2_hbt`` load the outputs both ways.
     - Now: ``bench/dycml_xor2.sp``, ``bench/mcml_xor2.sp`` and
       ``bench/cml_xor2_hbt.sp`` take ``iload``, signed as above;
       ``cml_xor2_hbt_swing`` at -20 uA (16.16 %), ``cml_xor2_hbt_droop``
       and ``cml_xor2_hbt_swing_max`` at 20 uA hold. Not yet:
       ``cmos2diff_swing``, ``cmos2diff_droop`` and ``cmos2diff_swing_max``
       at ``iload = ["-20u", "20u"]``, with ``cmos2diff_hv`` (plan step
       11), listed as ``fulldiff:spec:cmos2diff_swing``,
       ``fulldiff:spec:cmos2diff_droop`` and
       ``fulldiff:spec:cmos2diff_swing_max``.
   * - R15
     - A one-site gap in a row breaks NBL.b. The kit's ntap1 brings nBuLay
       under each cell's NWell, and NBL.b asks 1.5 um between nBuLay
       regions. Two ``inv_hv`` one site (1.44 um) apart failed signoff's drc;
       two sites apart and plain abutment passed.
     - high
     - Until ``fill_hv`` exists, ``block/route.tcl`` runs
       ``check_placement``, which refuses a one-site gap inside a row (its
       old ``-disallow_one_site_gaps`` option is deprecated), and stops on
       a failure. OpenROAD's detailed placer avoids such gaps. The gaps
       across rows that this leaves are finding B1.
     - Now: cases ``tests/cases/block/gap_row.def`` (refused, test 3.1 of
       ``tests/block.test``), ``gap_two_sites.def`` and ``abut_rows.def``
       (legal, test 3.5); signoff's routed drc on the block. Not yet:
       ``fill_hv`` (plan step 11), listed as ``fulldiff:routed:fill_hv``
       and the other ``fill_hv`` keys.
   * - R16
     - The bias cell was to be signed off before its load existed. Nothing
       loaded ``VBQ``, and the HBT tail needs about 0.8 V of degeneration
       (R13), so a VBQ of one VBE would starve it and ``bias_hbt`` would be
       reopened.
     - medium
     - ``bench/bias.sp`` loads ``VBQ`` with a replica of the HBT tail (an
       npn13G2 over 1.6 kohm of rsil, about 0.8 V at 500 uA) and ``VBN``
       with a replica of ``mcml_xor2_hv``'s tail, and prints both currents
       against their design values; ``bias_hbt`` sets VBQ as VBE plus a
       string of rppd in the ratio that gives the tail its drop. The
       reverse VBE rows ``bias_vbe_reverse*`` are in the locked
       specification.
     - Now: the bench on the extracted cell: the HBT replica carries
       498 uA and the MCML replica 144 uA at the typical corner; the
       printed row ``bias_current`` (47.8 % at the slow corner, M7).
   * - R17
     - ThickGateOx over an npn13G2 hides it from lvs. The template
       covered every cell with ThickGateOx, and lvs found no npn13G2 in a
       trial block.
     - high
     - A block that holds an npn13G2 draws ThickGateOx only over its hv
       MOS, with the edge on a site boundary between tap segments
       (TGO.b): ``tpl::thick_ox`` gives the region to ``tpl::end``.
     - Now: ``bias_hbt`` (ThickGateOx over its MOS part only) and
       ``cml_xor2_hbt`` (ThickGateOx only on the strip along its tapped
       rail, none over its nine npn13G2) pass signoff's drc and lvs (34
       and 16 devices match).
   * - D1
     - In the first layout of ``dycml_xor2_hv`` the Y and Y_b Metal2 buses
       ran side by side, coupled by 2.45 fF. At the slow corner, 30 fF,
       weak inputs, the droop rose to 6.04 %, over the 5 % of
       ``dycml_xor2_droop``.
     - medium
     - The n1/n2 bus runs between the Y_b and Y buses, and n1 and n2 rise to
       the upper row on Metal3; the coupling is now 0.89 fF. The capacitor
       C1 is 3.5 um wide, from 4.5 um.
     - Now: the row ``dycml_xor2_droop``, 2.92 % at that point.
   * - D2
     - The bench took the clock's energy as the integral of -v*i of the
       clock source, which hands back on the falling edge what the rising
       edge took. A 100 fF clock load printed about 2 fJ instead of
       1089 fJ.
     - medium
     - The clock's share counts only the charge that the clock source
       delivers, times VDD.
     - Now: case 4.6b of ``tests/bench.test``, with the stand-in
       ``tests/cases/dycml_xor2/clock_load.sp`` (1089 fJ within 0.5 %).
   * - D3
     - The delay's half-value crossing was searched with no upper bound, so
       a pair that did not cross within its evaluation could take the
       crossing of a later pair.
     - low
     - A crossing after the end of its evaluation is a bench error: the
       bench exits with status 1 and prints no figure.
     - Not yet: no case exercises this branch alone. The stuck-output case
       4.7 of ``tests/bench.test`` fails earlier, at its failed
       measurement. No key in ``signoff/pending``.
   * - B1
     - R15's fix misses gaps across rows. Magic writes nBuLay under the
       whole NWell, which reaches 0.77 um past the VDD rail, so the nBuLay
       of two rows that share a VDD rail meets in one band. A cell in one
       row and a cell in the other, one site apart, break NBL.b, and
       ``check_placement`` passes them. The first routed build had one:
       signoff's routed drc failed on NBL.b at (26.64, 20.16). Given a
       one-site gap inside a row, the detailed placer moved a cell to the
       other row and left such a gap.
     - high
     - ``block/nbl.tcl`` finds gaps under 1.5 um in the band of each VDD
       rail, over both rows, and moves single cells by one or two sites,
       keeping a move only when it lowers the count of gaps of both kinds.
       It stops after 100 moves, and the run fails if any gap is left.
       ``check_placement`` runs after it. Both stand until ``fill_hv``
       exists.
     - Now: tests 3.2 to 3.9 of ``tests/block.test``, with the cases
       ``gap_rows.def`` (passed by ``check_placement``, found and repaired
       in one move), ``gap_1p49.def`` and ``gap_1p50.def`` (just under and
       at the limit), a bound of 0 moves, and a row orientation with no
       rails; signoff's routed drc on the block, which passes after one
       move.
   * - B2
     - Review B-R1. The repair could move fixed instances and block
       macros. A fixed ``dycml_xor2_hv`` one site left of an ``inv_hv``
       stopped the run with ODB-0359 (no origin change for a FIRM
       instance), and a macro left as placed would have moved silently.
     - medium
     - Only row cells (LEF class CORE) that are not fixed move; a macro
       stays an obstacle whose nBuLay reaches its sides.
     - Now: tests 3.4c and 3.4f of ``tests/block.test``, with
       ``gap_fixed_left.def`` and ``gap_macro.def``.
   * - B3
     - Review B-R2. The repair takes every instance's box as nBuLay of one
       net. An npn13G2 inside a macro has nBuLay on its collector, which
       needs 3.2 um from other nBuLay (NBL.c), so a row cell abutting such
       a macro would count as no gap.
     - medium
     - None yet: no macro with an npn13G2 is placed in the block. The
       phase-detector slice (plan step 12) places the HBT rival as a macro
       and needs a rule for it first: a nBuLay-free edge in the macro or
       a placement halo.
     - Not yet: listed as ``plan:block:nbl_macros``; named in the block
       datasheet, section 7.
   * - B4
     - Review B-R3. A one-site gap in one row that a cell of the other row
       bridges is a notch under NBL.b. The repair counted it but tried no
       move for it, and stopped at once.
     - low
     - The repair takes gaps inside a row as candidates too.
     - Now: test 3.4e of ``tests/block.test``, with ``gap_notch.def``.
   * - B5
     - Review B-R4. The repair's branches were tested in one order only: no
       case had the left cell in the MX row, a move of the right-hand cell,
       or a two-site move.
     - low
     - Cases for each.
     - Now: tests 3.4b (left cell in the MX row, the right one fixed),
       3.4c (the right-hand cell moves) and 3.4d (only a two-site move
       closes the gap) of ``tests/block.test``.
   * - B6
     - Review B-R5. The plan (architecture, section 8) and R15 name only
       gaps inside a row. The review also asked whether ``nbl.tcl``
       comes near a check that signoff makes, and suggested drawing
       ``fill_hv`` before plan step 11, which would remove both kinds of
       gap.
     - medium
     - R15 now names B1. The plan is not this project's file to edit. The
       repair moves cells and judges nothing: the block's drc verdict
       stays signoff's. Drawing ``fill_hv`` earlier is a change to the
       order of work, which is for the plan's owner.
     - Now: this row and B1. Not yet: ``fill_hv`` (plan step 11), listed
       as ``fulldiff:routed:fill_hv`` and the other ``fill_hv`` keys.
   * - B7
     - Review B-R6. ``nbl.tcl`` broke the house style: its comments were
       sentences, not labels, its database-unit values had no unit in
       their names, and one section title named the wrong fields.
     - low
     - Comments shortened to labels, names given ``_dbu``, title mended.
     - Now: ``block/nbl.tcl``.
   * - L1
     - Between grid points a table can be wrong where signoff does not
       look. For kind ``cells`` its arcs check simulates one grid point of
       each table and its sharp bends, not the centres of the grid cells
       where a reader interpolates. A first grid of eight transitions left
       the centre at 1.2 ns and 4.5 fF of ``inv_hv`` 4.62 % and 2.31 ps off.
     - medium
     - ``fulldiff char`` simulates the centre of every grid cell in a
       second session of each arc and fails when one is over both 5 % and
       2 ps, naming it; the grid gained 0.35, 0.6 and 1.0 ns.
     - Now: every run of ``fulldiff char`` (worst centres in
       ``doc/measurements.md``, section 6.6); ``tests/char.test`` cases
       4.5 to 4.7b (the judgement), 5.1 to 5.4 (the interpolation).
   * - L2
     - Leakage from a schematic netlist is 2.2 times the extracted one in
       ``inv_hv``'s state A = 1: without ``pre_layout=0`` the hv MOS model
       takes its own junction sizes.
     - medium
     - The characteriser reads only the netlist that ``signoff extract``
       writes, as the plan says.
     - Now: ``fulldiff char``; the hand check of ``doc/measurements.md``,
       section 6.9; signoff's arcs leakage items.
   * - L3
     - ``fall_power`` of ``inv_hv`` is negative at fast inputs (-49 fJ at
       18.6 ps and 1 fF, typical): the pMOS channel charge goes back to
       VDD. A power tool that clips negative internal energy to zero would
       overstate a cycle by that much.
     - low
     - None in the tables, which hold what the supply gives; the sum of a
       cycle is positive and is what signoff's arcs energy item judges.
       Stated in ``doc/measurements.md``, section 6.5.
     - Now: signoff's arcs energy items of ``inv_hv`` at both corners.
   * - L4
     - A failed characterisation could leave the last run's library in
       ``build/lib/``, where ``make lib`` and signoff's rebuilt check would
       take it for this run's.
     - medium
     - On any failure ``fulldiff char`` removes the libraries of every
       corner from ``build/lib/``; fragments and libraries are written
       under a temporary name and moved into place.
     - Now: ``tests/char.test`` case 8.4.
   * - L5
     - Declared thresholds or driver that differ from the measured ones
       shift every table (the trial of issue 9: 10/90 declared on 20/80
       data missed by 25 %), and a transposed table passes every reader
       that does not simulate.
     - medium
     - The header declares the thresholds the decks measure at (50 %,
       20 % and 80 %, derate 1) and no driver waveform, as the decks drive
       a straight ramp. The plan's Liberty fault swaps the axes of one
       table.
     - Now: signoff's arcs delay and slew items at both corners; the
       ``liberty_axes_swap`` fault, caught by
       ``arcs:inv_hv/typ_3p3V_25C/delay/A-Y/fall``; ``tests/char.test``
       case 6.1 (a 10/90 transition would read 21.97 ps, not 13.86 ps).

   * - M1
     - The static bench stepped through the four pairs once (00, 01, 11,
       10, 00), so every B edge had Y rising and every A edge Y falling:
       four of the eight paths of a Gilbert XOR were never timed, and a
       binding delay row could miss its slowest edge.
     - medium
     - ``bench/mcml_xor2.sp`` runs eight steps, 01 11 10 00 10 11 01 00,
       which time each edge of A and of B once with Y rising and once with
       Y falling, and prints every edge's delay.
     - Now: ``tests/bench.test`` cases 6.1 to 6.3 (every per-edge delay
       and the LH and HL picks in both orders); the extracted cell's eight
       edges (datasheet, section 5).
   * - M2
     - In the MCML XOR the path through the lower pair (B) is twice as
       slow as the path through the upper quad (A): the n node that takes
       the tail current must first fall by its upper device's overdrive.
       With a tail of about 90 uA a probe gave 684 ps at the slow corner
       and 30 fF, over the 600 ps of ``mcml_xor2_delay``.
     - medium
     - A tail of 143 uA (typical) with 1.4 um loads, 10 um pairs and
       followers' sinks of 50 uA; the delay is R_load x C at each corner
       and the loads are 1.7 times as resistive at the slow corner.
     - Now: ``mcml_xor2_delay``, 518 ps at the slow corner (14 % short of
       the limit); the datasheet's section 4.
   * - M3
     - In a first probe of the VBE-referenced loop the diode-connected
       nMOS sat on the resistor's side. The loop gain at the wanted point
       is then 1 + gm (R - r_e), over 1, and the probe settled at 2.5 uA
       with 0.43 V on the npn13G2 and 0.08 V on the resistor.
     - medium
     - The diode-connected M5 sits on Q1's side and M6 on the resistors'
       side, where the gain is 1 + gm (r_e - R), under 1.
     - Now: ``bench/bias.sp`` starts the cell from VDD = 0 at every
       corner and 3.6 V, with the node voltages of section 4.3 of
       ``doc/measurements.md``; case 7.5 of ``tests/bench.test``.
   * - M4
     - A bias cell that stays in its zero-current state has Vce and reverse
       VBE of 0 V, so it passes every breakdown row.
     - medium
     - ``bench/bias.sp`` stops with a bench error when a replica tail's
       settled current is under half its design value.
     - Now: case 7.5 of ``tests/bench.test``
       (``tests/cases/bias/not_started.sp``).
   * - M5
     - This Magic writes no EXTBlock (111/0) for an rppd from the kit's
       cifout rule; an rppd without it is no device, and lvs of
       ``bias_hbt`` failed with 0 rppd in the layout against 2 in the
       schematic.
     - medium
     - The layout gives EXTBlock as a Magic mask hint
       (``MASKHINTS_EXTBLOCK``) over the whole rppd stack, as the template
       gives ThickGateOx; two rectangles, one a string, broke EXTB.b.
     - Now: signoff's drc and lvs of ``bias_hbt``.
   * - M6
     - In an ngspice ``.control`` section, ``v(NAME)`` reads a vector of
       that name when one exists: a probe that measured a figure named like
       the node ``vbq`` printed a Vce of 1.48 V where the device had
       0.75 V.
     - low
     - No figure or vector of the benches takes the name of a node.
     - Now: cases 7.1 to 7.3 of ``tests/bench.test`` hold every device's
       Vce to hand values while ``VBQ`` moves.
   * - M7
     - The HBT replica's current falls to 261 uA at the slow corner, 48 %
       under its 500 uA: the rsil of its degeneration is 14 % more
       resistive there and hotter, and VBE, which sets VBQ's drop, falls.
       A 20 % band on the current is printed as missed.
     - low
     - None in the bias cell: the row is printed only, and an HBT rival
       with rsil loads, as the plan draws it, swings by its current times
       those loads, so the rsil's share cancels and the swing rows bind
       the product (R4).
     - Now: the printed row ``bias_current``. Not yet: the swing rows of
       ``cml_xor2_hbt`` (plan step 6), listed as
       ``fulldiff:spec:cml_xor2_hbt_swing``.
   * - M8
     - The first tail of ``mcml_xor2_hv`` (6 um by 1 um, from a 1 um by
       1 um diode in ``bias_hbt``) sat at 0.47 V at the slow corner with
       full inputs, under its saturation voltage of 0.51 V, against the
       plan's rule that the shifted lower pair keeps the tail in
       saturation there; it lost a tenth of its current, which hid part
       of the slow corner's droop.
     - medium
     - The tail, the followers' sinks and the diode have four times the
       W/L, in 2 um fingers, so the saturation voltage is 0.30 V; the loads
       went from 1.25 um to 1.4 um to hold the droop with the tail's whole
       current.
     - Now: one-off operating points of the extracted cells at the slow
       corner (the datasheet's section 4): 0.459 V and 0.454 V with the
       input low at 85 % and 70 % of VDD, 0.379 V and 0.357 V with weak
       inputs, against 0.30 V. No test holds it; the bench does not print
       the tail's voltage. The rows ``mcml_xor2_droop`` (4.20 %) and
       ``mcml_xor2_delay`` (518 ps) on the new sizes.
   * - M9
     - ``bias_hbt``'s first reference, VBE(Q1) over an rppd string, falls
       with temperature, and so does the HBT tail's degeneration drop,
       VBQ - VBE(tail), which sets the tail's current and, with the
       loads, its swing: the drop fell 23 % from the typical to the slow
       corner in a probe of ``cml_xor2_hbt`` (21.3 % across the bias
       bench's replica, 0.780 V to 0.614 V), which no load absorbs with
       the swing held between 15 % and 20 % of VDD at both corners, and
       the tail passed 1.4 V of Vce at 3.6 V and 125 C (1.510 V in
       ``fulldiff breakdown -schematic``, commit 8717176).
     - high
     - ``bias_hbt`` is a current-summing reference: Q1 with Rca against
       eight npn13G2 over Rp with Rcb, so each branch carries
       VT ln 8 / Rp + VBE / Rc, and ``VBQ``'s drop is a sum of rppd
       ratios. The replica's drop falls 13.0 % from the typical to the
       slow corner (0.933 V to 0.812 V), 4.3 % in share of VDD; the MCML
       tail still falls there (137.8 uA to 114.7 uA).
     - Now: the rows ``bias_vce``, ``bias_vce_cold``, ``bias_vce_hot``,
       ``bias_vbe_reverse``, ``_cold`` and ``_hot`` and the printed row
       ``bias_current`` (30.9 %, was 47.8 %); the ``mcml_xor2_*`` rows
       on the new bias (droop 4.63 % at the slow corner). One-off runs:
       the replica's drop (the datasheet's section 5), and ``signoff sim
       signoff/fulldiff.toml cml_xor2_hbt --schematic``, whose binding
       rows all hold on the schematic (least swing 16.2 %, largest
       19.0 %, tail Vce 1.274 V at 3.6 V and 125 C, against 11.9 % and
       1.510 V on the first form). Not yet: the rows of ``cml_xor2_hbt``
       on its layout (plan step 6), listed as
       ``fulldiff:spec:cml_xor2_hbt_swing`` and
       ``fulldiff:spec:cml_xor2_hbt_vce_hot``.
   * - M10
     - A loop of rppd and rhigh holds the drop over temperature as well,
       but makes it depend on the ratio of two resistor materials whose
       spreads are unrelated: 4.9 % (sigma) over the kit's statistical
       model, enough to break the HBT swing window at a resistor split.
     - medium
     - Every resistor of ``bias_hbt`` is rppd, so the ratios that set the
       drop (R5-9 / Rc, R5-9 / Rp) are of one material; Rca and Rcb
       interleave in one stack as A B B A A B B A.
     - Now: signoff's lvs of ``bias_hbt`` (14 rppd, no rhigh in the
       schematic or the layout). The resistor corners of the rows above
       move all rppd together; no row holds a split of two materials, as
       none is left.
   * - M11
     - ``VBQ`` sits on a string of 46 kohm, so it is high-impedance: one
       more HBT tail's base current, 1.2 uA to 1.8 uA, lowers the drop by
       52 mV to 77 mV at the typical corner and by 55 mV to 83 mV at the
       slow one, 6 % to 10 % of it.
     - medium
     - Not fixed: the datasheet gives ``VBQ`` a fan-out of one HBT tail
       (``doc/bias_hbt.md``, sections 1 and 2); ``VBN`` drives gates
       only.
     - Now: the bias bench's one HBT replica on ``VBQ``; one-off runs of
       ``bench/bias.sp`` with a DC sink of 1.2 uA and 1.8 uA on ``VBQ``
       (commit afa057c). Not yet: the logic fixture of ``cml_xor2_hbt``,
       one ``bias_hbt`` for its one tail (plan step 6), listed as
       ``fulldiff:logic:cml_xor2_hbt/*``.
   * - M12
     - The current-summing loop has a second state besides zero current:
       at low currents every npn13G2 is off, both branches are equal
       rppd and the loop's gain is 1. The first start-up left the loop at
       about 1.7 uA, where the offset of M5 and M6 decides whether it
       drifts up or down: of 40 mismatch samples at the typical corner,
       14 stopped the bias bench as not started and 4 more were 45 %
       short of their working point (schematic probe).
     - high
     - The start-up devices: M9's and M10's sources move from VSS to
       node a and M8's gate from VSS to vn. M8's current, 0.33 uA at the
       typical corner, then flows through M9 into branch a while the
       loop runs, lifting a above b by about 13 mV wherever the diodes
       are off, and M10 is off once s follows a. It moves the reference
       by +0.5 % to +2 %.
     - Now: ``bench/bias.sp`` at both corners and at 3.6 V, -40 C and
       125 C, and 20 mismatch samples at the typical corner (``signoff
       sim signoff/fulldiff.toml bias --samples 20``): every run starts.
       One-off runs of the bench on the extracted netlist, 50 mismatch
       samples at each of the six conditions: all 300 start. No test
       holds a start-up with the old devices; case 7.5 of
       ``tests/bench.test`` holds the bench's stop.
   * - H1
     - Without a bleed the idle upper pair's emitter floats up when its
       lower device turns off: a schematic probe of ``cml_xor2_hbt`` gave
       1.47 V of Vce on the lower pair and 0.52 V of reverse VBE on the
       idle pair. The plan's probe had a bleed resistor across each lower
       device; in rsil two of 20 kohm are 2,857 squares each, and their
       capacitance halved the speed.
     - high
     - One rsil R7 between the upper pairs' common emitters eu1 and eu2
       (14 bars, 3.1 kohm drawn): the idle pair keeps about 37 uA.
     - Now: the breakdown rows of ``cml_xor2_hbt`` on the extracted cell
       (lower pair at most 1.30 V, reverse VBE at most 0.082 V) and
       ``reports/hbt_vce.md``; the droop it costs, ``cml_xor2_hbt_droop``
       (1.63 %), and the hand check of ``doc/measurements.md``, section
       4.4.
   * - H2
     - Most of the HBT rival's current is not its tail: the B followers'
       sinks draw 0.55 mA beside the 0.93 mA tail, so a hand check of
       the energy against VDD x I_tail x T misses the bench by a factor of
       1.7, and one loose enough to pass it would pass a factor of 2 too
       (found by the fresh review of the amended plan).
     - medium
     - The hand check takes the sum of the DC branch currents (tail and
       both sinks) and shows the bias cell's share apart.
     - Now: ``doc/measurements.md``, section 4.4 (12925 fJ by hand,
       12896 fJ from the bench).
   * - H3
     - Every rsil bar is a device to the extraction and carries its two
       heads, 18 ohm, so a resistor drawn in n bars simulates higher than
       the schematic's single device of the same length: R3 by 8 %, R1
       and R2 by 5.5 %, so the swing's ratio R1 / R3 falls 2.4 %.
     - medium
     - The schematic's l is the drawn total, so lvs compares the right
       length; the rows judge the extracted netlist, and R1 was set from
       the extracted swing; the tail study, on the schematic, says so.
     - Now: the datasheet of ``cml_xor2_hbt``, section 3;
       ``cml_xor2_hbt_swing`` and ``cml_xor2_hbt_swing_max`` on the
       extracted cell.
   * - H4
     - An extracted run of ``bench/cml_xor2_hbt.sp`` took 80 s with
       ngspice's default sparse solver, 47 s of it factoring 1,012
       equations whose coupling capacitors fill the matrix: the cell's 70
       runs cost about 93 minutes of one core, over CI's hour on two.
     - medium
     - The HBT bench solves with KLU (15 s a run), which gave the same 69
       row values to the printed digits. KLU does not solve every
       circuit, as the kit warns: it failed the operating point of 5 of
       280 runs of the tail study, on scaled schematics, and such a run
       is voided by signoff, never passed.
     - Now: every one of the 70 runs on the extracted cell converges
       (``signoff run``); the tail study's table lists each row that a
       failed run left unmeasured. No fallback to the sparse solver
       exists in one ngspice run. A run still takes 15 s, over the 4 s
       of the plan's section 10: listed as
       ``plan:budget:hbt_bench_run``.
   * - H5
     - The HBT rival's swing is a fixed voltage, so in share of VDD it
       falls at 3.6 V: 13.3 % to 15 % at 3.6 V and 125 C in the fresh
       review's probe, under the 15 % that a receiver is checked with,
       where no row runs.
     - low
     - None in this cell: the specification's swing rows run at the two
       corners, and the breakdown rows at 3.6 V judge Vce only; the
       datasheet states it.
     - Now: the datasheet of ``cml_xor2_hbt``, section 5.
   * - H6
     - The largest swing has little margin towards fast resistors and a
       fast process: the fresh review's rebuild gave 20.4 % at the fast
       I/O corner (ff, 3.6 V, -40 C), over the 20 % row, where no row of
       the specification runs.
     - medium
     - None yet: the specification's corners are the typical and slow
       ones; a fast corner comes with the plan's later steps.
     - Not yet: no row at a fast corner; listed as
       ``plan:corner:fast_3p6V_m40C`` (plan step 12).
   * - H7
     - The comparison's compass, delay at 10 fF against energy, rested on
       one tail and one follower current, and the followers draw 40 % of
       the supply.
     - low
     - The tail study (``make tail-study``) prints energy, delay and
       their product at three tail currents and at half the follower
       current; the drawn cell is the point of least energy-delay product
       that meets every row.
     - Now: the datasheet of ``cml_xor2_hbt``, section 4.
   * - V1
     - ``diff2cmos_hv`` misses ``diff2cmos_delay`` at the slow corner:
       700.0 ps with weak inputs and 648.1 ps with full ones at 30 fF,
       against 600 ps. Thick-oxide stages take 240 ps to 330 ps a fan-out
       of four at that corner, and the input is 0.30 V near VDD.
     - high
     - None within a row cell of reasonable size. Schematic probes of
       five converters (the datasheet of ``diff2cmos_hv``, section 4)
       came nearest with nMOS followers and a self-biased amplifier:
       611 ps at 0.9 mA with 128 um of nMOS, about 90 sites, and 586 ps
       at 1.4 mA; a faster one left its low output 0.3 V above VSS. The
       cell keeps the compact probe, 15 sites and 452 uA, and the row
       stays open with its figures for the specification's owner.
     - ``bench/diff2cmos.sp`` through signoff's spec check at both
       corners, full and weak inputs; listed as
       ``fulldiff:spec:diff2cmos_delay``.
   * - V2
     - The printed row ``diff2cmos_dcd`` (20 ps) is missed: 26.6 ps
       typical and 8.1 ps slow at 30 fF, of opposite signs.
     - low
     - None: the output inverter's nMOS sets the balance, and 1.6 um
       gives the least of the worst over both corners of the widths
       probed (1.4 um to 1.8 um). The sign changes between the corners
       at 1.6 um and 1.7 um, and none of the widths probed met 20 ps at
       both.
     - ``tests/bench.test`` section 9 (the bench's DCD, both signs, just
       past 20 ps); the hand check DCD = 2 (tpHL - tpLH) of
       ``doc/measurements.md``, section 4.5, holds on every run of the
       datasheet's table to the printed digit.
   * - V3
     - A Liberty reader that takes the input threshold of 50 % as 50 %
       of VDD puts the inputs of ``diff2cmos_hv`` at 1.65 V, which they
       never reach: they swing from 85 % of VDD to VDD.
     - low
     - The library header says that thresholds are in % of each input's
       swing, and each such pin group carries its levels as a comment;
       no ``input_voltage`` group is written. signoff's arcs check drives
       the levels of the locked limits and found every delay within its
       bound.
     - signoff's liberty and arcs items for ``diff2cmos_hv`` at both
       corners; ``tests/char.test`` section 9.
   * - V4
     - ``fulldiff char`` gave every cell 300 ps of settling after the
       input ramp; ``diff2cmos_hv`` answers in 0.3 ns to 0.9 ns, and its
       first run ended with Y at 0.70 V, which the characteriser's end
       check refused.
     - low
     - A cell's char file may set ``settle_ps`` (1200 for
       ``diff2cmos_hv``); the end check, within 1 % of VDD of the rail,
       is unchanged and still holds every point. The char file does not
       check that a pair is ramped together as its ``legal`` asks: the
       ``-with`` of each arc is the file's.
     - ``tests/char.test`` tests 1.10 to 1.13; signoff's arcs items for
       ``diff2cmos_hv``.
   * - V5
     - Slow devices at -40 C: the tail outdrew one triode load, both
       input devices went into triode, Y stuck at 3.0 V to 3.6 V.
     - high
     - Clamps M12, M13 on d1, d2, gated by the opposite inputs.
     - Row ``diff2cmos_cold_delay``, both processes.
   * - D4
     - Inputs through 4.6 kohm (an MCML output), CLK from ``inv_hv``,
       weak, 30 fF: droop 7.11 % typical, 6.31 % slow; fails.
     - medium
     - None in the cell; the datasheet limits sources to 1 kohm.
     - One-off runs, commit e2d1f71.

3. Notes
========

The notes below list what the table leaves open beyond its rows.

* Cases C1 to C4 are review cases; the capacitor C1 of ``dycml_xor2_hv`` and
  its study are unrelated to case C1.
* Case C1 extends R4. R4 takes 3.6 V and -40 C as the worst corner because
  VBE is highest there. For the tail, whose collector hangs two VBE below
  VDD, high temperature is worse, so both corners run at 3.6 V.
* Case C2 bounds R3 from the driver's side. The 1.46 V at the 20 % target is
  the R3 case, so the largest swing must be one at which R3's fix still holds
  1.4 V; R11 sets it at 20 % of VDD.
* The C1 study, the toggle-loop study, ``dycml2cmos_hv`` and the commands
  that carry the measurement-list checks of R8 stand in ``signoff/pending``
  under project keys (``plan:...``), which signoff does not judge.
* R17 holds for ``cml_xor2_hbt`` as well, which is not drawn yet (plan
  step 6); its row names ``bias_hbt`` only.
