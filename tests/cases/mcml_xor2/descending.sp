* ----------------------------------------------------------------------
* descending.sp -- swing, droop and delay falling from step to step
* ----------------------------------------------------------------------
* Timing and hand formulas as in nominal.sp; warm-up levels Y 2.31,
* Y_b 3.3. The least swing is in the last step, the greatest droop and
* delay in the first; of each pair's two steps the second has the
* lesser swing and the first the greater droop; of the edges with Y
* rising, and of those with Y falling, the first is the slowest.
*
*   step pair Y      Y_b    swing  droop ramp  D0      D1      s         delay
*   1  01  3.1845 2.343   29.00   3.50  400   -0.990   0.841  0.540541   291.216
*   2  11  2.376  3.201   28.00   3.00  350    0.841  -0.825  0.504950   251.733
*   3  10  3.2175 2.409   27.00   2.50  300   -0.825   0.808  0.505051   226.515
*   4  00  2.442  3.234   26.00   2.00  250    0.808  -0.792  0.505155   201.289
*   5  10  3.2505 2.475   25.00   1.50  200   -0.792   0.776  0.505263   176.053
*   6  11  2.508  3.267   24.00   1.00  150    0.776  -0.759  0.505376   150.806
*   7  01  3.2835 2.541   23.00   0.50  100   -0.759   0.743  0.505495   125.549
*   8  00  2.574  3.3     22.00   0.00   50    0.743  -0.726  0.505618   100.281
*
*   swing_pct_01 23  _11 24  _10 25  _00 22   (each the second step)
*   droop_pct_01 3.5 _11 3   _10 2.5 _00 2    (each the first step)
*   swing_pct_min 22 (step 8)  swing_pct_max 29 (step 1)
*   droop_pct_max 3.5 (step 1)  delay_ps_max 291.216 (step 1)
*   delay_lh_ps_max 291.216 (step 1)  delay_hl_ps_max 251.733 (step 2)
* energy as nominal.sp: energy_bias_fj 825, energy_fj 2475

Vy    Y   0 PWL(0 2.31   2.6n 2.31   3.0n 3.1845  5.1n 3.1845  5.45n 2.376
+              7.6n 2.376   7.9n 3.2175  10.1n 3.2175  10.35n 2.442  12.6n 2.442
+              12.8n 3.2505  15.1n 3.2505  15.25n 2.508  17.6n 2.508  17.7n 3.2835
+              20.1n 3.2835  20.15n 2.574)
Vy_b  Y_b 0 PWL(0 3.3    2.6n 3.3    3.0n 2.343   5.1n 2.343   5.45n 3.201
+              7.6n 3.201   7.9n 2.409   10.1n 2.409   10.35n 3.234  12.6n 3.234
+              12.8n 2.475  15.1n 2.475  15.25n 3.267  17.6n 3.267  17.7n 2.541
+              20.1n 2.541  20.15n 3.3)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
