* ----------------------------------------------------------------------
* ascending.sp -- swing, droop and delay rising from step to step
* ----------------------------------------------------------------------
* Timing and hand formulas as in nominal.sp; warm-up levels Y 2.277,
* Y_b 3.3. The least swing is in the first step, the greatest droop
* and delay in the last; of each pair's two steps the first has the
* lesser swing and the second the greater droop; of the edges with Y
* rising, and of those with Y falling, the last is the slowest.
*
*   step pair Y      Y_b    swing  droop ramp  D0      D1      s         delay
*   1  01  3.3    2.574   22.00   0.00   50   -1.023   0.726  0.584906   104.245
*   2  11  2.541  3.2835  23.00   0.50  100    0.726  -0.743  0.494382   124.438
*   3  10  3.267  2.508   24.00   1.00  150   -0.743   0.759  0.494505   149.176
*   4  00  2.475  3.2505  25.00   1.50  200    0.759  -0.776  0.494624   173.925
*   5  10  3.234  2.442   26.00   2.00  250   -0.776   0.792  0.494737   198.684
*   6  11  2.409  3.2175  27.00   2.50  300    0.792  -0.808  0.494845   223.454
*   7  01  3.201  2.376   28.00   3.00  350   -0.808   0.825  0.494949   248.232
*   8  00  2.343  3.1845  29.00   3.50  400    0.825  -0.841  0.495050   273.020
*
*   swing_pct_01 22  _11 23  _10 24  _00 25   (each the first step)
*   droop_pct_01 3   _11 2.5 _10 2   _00 3.5  (each the second step)
*   swing_pct_min 22 (step 1)  swing_pct_max 29 (step 8)
*   droop_pct_max 3.5 (step 8)  delay_ps_max 273.020 (step 8)
*   delay_lh_ps_max 248.232 (step 7)  delay_hl_ps_max 273.020 (step 8)
* energy as nominal.sp: energy_bias_fj 825, energy_fj 2475

Vy    Y   0 PWL(0 2.277  2.6n 2.277  2.65n 3.3    5.1n 3.3    5.2n 2.541
+              7.6n 2.541   7.75n 3.267  10.1n 3.267  10.3n 2.475  12.6n 2.475
+              12.85n 3.234  15.1n 3.234  15.4n 2.409  17.6n 2.409  17.95n 3.201
+              20.1n 3.201  20.5n 2.343)
Vy_b  Y_b 0 PWL(0 3.3    2.6n 3.3    2.65n 2.574  5.1n 2.574  5.2n 3.2835
+              7.6n 3.2835  7.75n 2.508  10.1n 2.508  10.3n 3.2505  12.6n 3.2505
+              12.85n 2.442  15.1n 2.442  15.4n 3.2175  17.6n 3.2175  17.95n 2.376
+              20.1n 2.376  20.5n 3.1845)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
