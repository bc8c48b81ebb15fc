* ----------------------------------------------------------------------
* nominal.sp -- stand-in outputs, eight distinct steps
* ----------------------------------------------------------------------
* Replaces Xdut in bench/mcml_xor2.sp. Vy and Vy_b drive the outputs, a
* stand-in bias_hbt draws 100 uA from VDDB and Icell 200 uA from VDD.
*
* Timing, step k = 1..8 (pairs 01 11 10 00 10 11 01 00):
*   input edge        starts at t_in = 2.5 k ns, 50 ps long; the input
*                     differential crosses 0 at t_in + 25 ps
*   both outputs      hold the levels of the step before until
*                     t_in + 100 ps, then ramp linearly for ramp_ps to
*                     their new levels; warm-up levels Y 2.640, Y_b 3.234
*   figures read at   t_in + 2.49 ns, on the flat part
*
* Hand values:
*   swing = 100 (3.3 - v_low) / 3.3, droop = 100 (3.3 - v_high) / 3.3,
*   v_low being Y_b where Y rises (steps 1, 3, 5, 7) and Y elsewhere.
*   With D = Y - Y_b before (D0) and after (D1) the ramp, Y - Y_b
*   crosses 0 at the share s = D0 / (D0 - D1) of the ramp:
*   delay_ps = 100 + s ramp_ps - 25
*
*   step pair Y      Y_b    swing  droop ramp  D0      D1      s         delay
*   1  01  3.201  2.31    30.00   3.00  200   -0.594   0.891  0.400000   155.000
*   2  11  2.475  3.267   25.00   1.00  300    0.891  -0.792  0.529412   233.824
*   3  10  3.168  2.145   35.00   4.00  100   -0.792   1.023  0.436364   118.636
*   4  00  2.64   3.234   20.00   2.00  400    1.023  -0.594  0.632653   328.061
*   5  10  3.201  2.211   33.00   3.00  250   -0.594   0.990  0.375000   168.750
*   6  11  2.508  3.234   24.00   2.00  150    0.990  -0.726  0.576923   161.538
*   7  01  3.234  2.277   31.00   2.00  350   -0.726   0.957  0.431373   225.980
*   8  00  2.607  3.267   21.00   1.00   50    0.957  -0.660  0.591837   104.592
*
*   per pair, the worse of its two steps (first or second):
*     swing_pct_01 30 (1st)  _11 24 (2nd)  _10 33 (2nd)  _00 20 (1st)
*     droop_pct_01  3 (1st)  _11  2 (2nd)  _10  4 (1st)  _00  2 (1st)
*   per edge: delay_ps_b_rise_y_rise 155.000, _a_rise_y_fall 233.824,
*     _b_fall_y_rise 118.636, _a_fall_y_fall 328.061, _a_rise_y_rise
*     168.750, _b_rise_y_fall 161.538, _a_fall_y_rise 225.980,
*     _b_fall_y_fall 104.592
*   swing_pct_min 20 (step 4)  swing_pct_max 35 (step 3)
*   droop_pct_max 4 (step 3)   delay_ps_max 328.061 (step 4)
*   delay_lh_ps_max 225.980 (step 7)   delay_hl_ps_max 328.061 (step 4)
*
* Energy over each 2.5 ns step, VDD = 3.3 V:
*   energy_bias_fj = 3.3 x 100 uA x 2.5 ns = 825
*   energy_fj      = 825 + 3.3 x 200 uA x 2.5 ns = 2475

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+              12.85n 3.201  15.1n 3.201  15.25n 2.508  17.6n 2.508  17.95n 3.234
+              20.1n 3.234  20.15n 2.607)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+              12.85n 2.211  15.1n 2.211  15.25n 3.234  17.6n 3.234  17.95n 2.277
+              20.1n 2.277  20.15n 3.267)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
