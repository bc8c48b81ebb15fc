* ----------------------------------------------------------------------
* nominal.sp -- stand-in outputs, four distinct pairs
* ----------------------------------------------------------------------
* Replaces Xdut in bench/mcml_xor2.sp. Vy and Vy_b drive the outputs, a
* stand-in bias_hbt draws 100 uA from VDDB and Icell 200 uA from VDD.
*
* Timing, pair k = 1..4 (01 11 10 00):
*   input edge        starts at t_in = 2.5 k ns, 50 ps long; the input
*                     differential crosses 0 at t_in + 25 ps
*   both outputs      hold the levels of the pair before until
*                     t_in + 100 ps, then ramp linearly for ramp_ps to
*                     their new levels; warm-up levels are those of 00
*   figures read at   t_in + 2.49 ns, on the flat part
*
* Hand values:
*   swing_pct = 100 (3.3 - v_low) / 3.3, droop_pct = 100 (3.3 - v_high) / 3.3
*   With D = Y - Y_b before (D0) and after (D1) the ramp, Y - Y_b
*   crosses 0 at the share s = D0 / (D0 - D1) of the ramp:
*   delay_ps = 100 + s ramp_ps - 25
*
*   pair  Y      Y_b    swing  droop  ramp  D0      D1      s         delay
*   00w   2.640  3.234  20     2      -
*   01    3.201  2.310  30     3      200   -0.594   0.891  0.400000  155.000
*   11    2.475  3.267  25     1      300    0.891  -0.792  0.529412  233.824
*   10    3.168  2.145  35     4      100   -0.792   1.023  0.436364  118.636
*   00    2.640  3.234  20     2      400    1.023  -0.594  0.632653  328.061
*
*   swing_pct_min  20 (00)   swing_pct_max  35 (10)   droop_pct_max  4 (10)
*   delay_ps_max   328.061 (00)
*   delay_lh_ps_max 155.000 (01 against 10: the first of the two)
*   delay_hl_ps_max 328.061 (00 against 11: the last of the two)
*
* Energy over each 2.5 ns pair, VDD = 3.3 V:
*   energy_bias_fj = 3.3 x 100 uA x 2.5 ns = 825
*   energy_fj      = 825 + 3.3 x 200 uA x 2.5 ns = 2475

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
