* ----------------------------------------------------------------------
* nominal.sp -- stand-in outputs, four distinct pairs
* ----------------------------------------------------------------------
* Replaces Xdut in bench/dycml_xor2.sp. Vy and Vy_b drive the outputs;
* VDD and CLK drive nothing but the deck's loads.
*
* Timing, pair k = 1..4 (00 01 10 11):
*   CLK rise starts   t_clk = 2.5 k + 1.25 ns; 50 % at t_clk + 25 ps
*   both outputs      3.3 V until t_clk + 100 ps, linear ramp of
*                     ramp_ps to their levels, back to 3.3 V from CLK
*                     fall (t_clk + 1.25 ns) to t_clk + 1.35 ns
*   figures read at   t_clk + 1.24 ns, on the flat part
*
* Hand values:
*   swing_pct = 100 (3.3 - v_low) / 3.3
*   droop_pct = 100 (3.3 - v_high) / 3.3
*   Both ramps share start and length, so |Y - Y_b| rises linearly from
*   0 to its final value and is at half of it at t_clk + 100 + ramp/2 ps:
*   delay_ps  = 100 + ramp_ps / 2 - 25 = 75 + ramp_ps / 2
*
*   pair  low  v_low  swing_pct  v_high  droop_pct  ramp_ps  delay_ps
*   00    Y    2.310  30         3.234   2          200      175
*   01    Y_b  2.475  25         3.201   3          300      225
*   10    Y_b  2.145  35         3.267   1          100      125
*   11    Y    2.640  20         3.168   4          400      275
*
*   swing_pct_min  20   (11)     swing_pct_max  35   (10)
*   droop_pct_max  4    (11)     delay_ps_max   275  (11)
*
* Energy: Cy and Cy_b are recharged by Vy and Vy_b, not by Vvdd, and
* Vclk drives no load, so the deck's -v*i integrals are 0:
*   energy_fj      0
*   energy_clk_fj  0

Vy    Y   0 PWL(0      3.3
+              3.85n   3.3    4.05n   2.31   5.00n   2.31   5.10n   3.3
+              6.35n   3.3    6.65n   3.201  7.50n   3.201  7.60n   3.3
+              8.85n   3.3    8.95n   3.267  10.00n  3.267  10.10n  3.3
+              11.35n  3.3    11.75n  2.64   12.50n  2.64   12.60n  3.3)
Vy_b  Y_b 0 PWL(0      3.3
+              3.85n   3.3    4.05n   3.234  5.00n   3.234  5.10n   3.3
+              6.35n   3.3    6.65n   2.475  7.50n   2.475  7.60n   3.3
+              8.85n   3.3    8.95n   2.145  10.00n  2.145  10.10n  3.3
+              11.35n  3.3    11.75n  3.168  12.50n  3.168  12.60n  3.3)
