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
Findings R1 to R10 come from the first design review of the plan (fulldiff
architecture). Cases C1 to C4 come from a second review of the plan, filed as
issue 5, and rest on hand calculation only: none has been simulated.

2. Findings and cases
=====================

The table below gives each finding and case, in the order of the reviews. The
severities of R1 to R10 are those of the first design review. Those of C1 to
C4 are set here: high where an npn13G2 can pass a breakdown limit, medium where
a legal condition that no bench applies can break a level or a function. A
"covered by" entry names only what exists in the work tree now, and says
"not yet" for the rest, with its key in ``signoff/pending`` where it has
one.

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
     - Not yet: the bench rows ``dycml_xor2_swing`` and ``dycml_xor2_droop``
       and the logic check of the levels, with ``dycml_xor2_hv`` (issue 3),
       and the C1 study (plan step 7). Listed in ``signoff/pending`` as
       ``fulldiff:spec:dycml_xor2_swing``, ``fulldiff:spec:dycml_xor2_droop``,
       ``fulldiff:logic:dycml_xor2_hv/*`` and ``plan:study:c1_sizing``.
   * - R2
     - C1 study premise inverted. The plan had the virtual ground below VTN;
       its own equations give VDD - Vswing (2.64 V) or VDD - VTN(body). A
       probe with an ideal 7.5 fF capacitor ended at 2.21 V with a 16 %
       swing. A capacitance taken at one bias misstates the charge of a MOS
       capacitor swept from 0 V to 2.2 V.
     - high
     - The plan's text is corrected (the plan, section 7: the virtual ground
       ends near 2.2 V to 2.6 V). C1 is Q(VC1)/VC1 from a simulated sweep,
       for both orientations of the MOS capacitor.
     - Not yet: the C1 study (plan step 7), which prints predicted against
       extracted swing and droop and gates nothing, listed as
       ``plan:study:c1_sizing``, and the swing row it is set against,
       ``fulldiff:spec:dycml_xor2_swing`` (issue 3).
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
     - Not yet: the bench row ``cml_xor2_hbt_vce``, with ``cml_xor2_hbt``
       (plan step 4). Listed as ``fulldiff:spec:cml_xor2_hbt_vce``.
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
     - Not yet: the bench rows of ``cml_xor2_hbt`` (plan step 4) and
       ``bias_hbt`` (plan step 3). Listed as
       ``fulldiff:spec:cml_xor2_hbt_vce_cold``,
       ``fulldiff:spec:cml_xor2_hbt_vbe_reverse``,
       ``fulldiff:spec:cml_xor2_hbt_vbe_reverse_cold``,
       ``fulldiff:spec:bias_vce`` and ``fulldiff:spec:bias_vce_cold``.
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
       Not yet: ``fill_hv`` and ``tap_hv`` (plan step 9), listed as
       ``fulldiff:drc:fill_hv``, ``fulldiff:abutment:fill_hv``,
       ``fulldiff:drc:tap_hv`` and ``fulldiff:abutment:tap_hv``; the routed
       block (plan step 2), listed as ``fulldiff:routed:run``.
   * - R6
     - DyCML output into a static converter. During precharge Y = Y_b = VDD,
       outside the legal inputs of ``diff2cmos_hv``, so its output becomes a
       return-to-zero train and the phase figures are wrong.
     - medium
     - A clocked ``dycml2cmos_hv`` (the buffer of *Dynamic Current-Mode
       Digital Circuits*, section 2.5) with the phase-detector slice; DyCML's
       duty and phase figures are measured after it.
     - Not yet: ``dycml2cmos_hv`` and the phase-detector slice (plan step
       10), listed as ``plan:cell:dycml2cmos_hv`` and
       ``plan:block:phase_detector_slice``.
   * - R7
     - Toggle loop has no start-up. At power-up both outputs are precharged
       high, so the first inverter resolves on parasitic asymmetry, slowest
       at 2.5 V, and bisection converges on an arbitrary frequency.
     - medium
     - The thesis's two start-up nMOS; cycles counted after start-up; a
       bracket check (lower frequency passes, upper fails) before bisection.
     - Not yet: the toggle-loop study with ``dycml_inv_hv`` (plan step 7).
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
       Not yet: the measurement-list checks, with the benches and
       ``fulldiff sim``, ``char``, ``mc`` and ``study`` (plan steps 5 to 8),
       listed as ``plan:command:sim``, ``plan:command:char``,
       ``plan:command:mc``, ``plan:study:c1_sizing`` and
       ``plan:study:toggle_rate``.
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
       against its budget (47 s in all on 8 cores, README section 5). Not
       yet: the 4 s figure needs the first extracted rival (issue 3); the
       spread test and
       ``plan:fault:mc_one_seed`` come with ``fulldiff mc`` (plan step 8);
       ``alterparam`` stepping with ``fulldiff char`` (plan step 5, listed
       as ``fulldiff:liberty:run``).
   * - R10
     - HBT mismatch is not Pelgrom-scaled. The kit's npn13G2 mismatch is a
       fixed 10 % area sigma (``qarea``), so a Pelgrom estimate misjudges the
       HBT rival's spread.
     - low
     - The spread test's hand estimate uses the 10 % area sigma for the HBT
       rival.
     - Not yet: the spread test, with ``fulldiff mc`` (plan step 8), whose
       fault is listed as ``plan:fault:mc_one_seed``.
   * - C1
     - The HBT tail's worst Vce is at 3.6 V and hot, which no row runs. The
       tail collector sits about two VBE below VDD, so its Vce rises as VBE
       falls: 3.6 V - 2 x 0.7 V - 0.45 V = 1.75 V at 125 C, over 1.4 V,
       while every specified corner passes.
     - high
     - Not built yet. Rule for ``cml_xor2_hbt`` and ``bias_hbt``: their
       3.6 V breakdown benches also run at 125 C and print the larger Vce,
       held to the same 1.4 V by a project row in
       ``signoff/fulldiff.toml``. The locked rows are not changed.
     - Not yet: the benches of ``bias_hbt`` (plan step 3) and
       ``cml_xor2_hbt`` (plan step 4). Pending key
       ``plan:case:hbt_vce_hot_3p6V``.
   * - C2
     - No largest swing is set, so a legal driver can break down the HBT
       XOR. The levels bound a low only from above. At the 20 % target
       (0.72 V at 3.6 V) the off device sees 0.2 + 0.9 + 0.36 = 1.46 V; a
       ``cmos2diff_hv`` whose low is VSS meets its levels yet puts about
       2.7 V of reverse VBE on the HBT pair, where 1.0 V is allowed.
     - high
     - Not built yet. Rule: a largest current-mode swing, at or above the
       20 % target; ``cmos2diff_hv`` and the XOR outputs are held to it; the
       HBT breakdown benches run with inputs at that swing.
     - Not yet: the project row for the largest swing, the output benches of
       ``cmos2diff_hv`` (plan step 9) and of the XOR rivals, and the
       breakdown benches of ``cml_xor2_hbt`` (plan step 4). Pending key
       ``plan:case:largest_swing``.
   * - C3
     - Receivers are driven with a 15 % differential, high at VDD, but a
       passing driver may deliver only 10 %: high at VDD - 5 %, low at
       VDD - 15 %. At the slow corner that is 0.30 V against the 0.45 V the
       ``diff2cmos_hv`` bench applies.
     - medium
     - Not built yet. Rule: every receiver's function and delay benches also
       run with the input high at VDD - 5 % and low at VDD - 15 %, and print
       the worse result against the existing limits.
     - Not yet: the benches of ``diff2cmos_hv`` (plan step 5) and of the
       other receivers. Pending key ``plan:case:receiver_weak_high``.
   * - C4
     - The HBT XOR's resistive input shift draws DC current through its
       input pins (0.2 V across 2 kohm is 100 uA a pin), and no driver is
       tested with it. A current-mode driver with 3.3 kohm loads drops a
       further 0.33 V, twice the 0.165 V (5 % of 3.3 V) that the output 1
       level allows.
     - medium
     - Not built yet. Rule: a largest DC input current for current-mode
       pins, checked on ``cml_xor2_hbt``; ``cmos2diff_hv`` and the other
       drivers are loaded with it when their output levels are checked.
     - Not yet: the input current of ``cml_xor2_hbt`` (plan step 4) and the
       loaded output benches of ``cmos2diff_hv`` (plan step 9) and the XOR
       rivals. Pending key ``plan:case:hbt_input_current``.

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
  1.4 V.
* The rules of C1 to C4 go into ``signoff/fulldiff.toml`` as project rows;
  the locked specification is not changed.
* The C1 study, the toggle-loop study, ``dycml2cmos_hv`` and the commands
  that carry the measurement-list checks of R8 stand in ``signoff/pending``
  under project keys (``plan:...``), which signoff does not judge.
