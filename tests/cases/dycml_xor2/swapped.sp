* ----------------------------------------------------------------------
* swapped.sp -- nominal stand-in with the wrong output low
* ----------------------------------------------------------------------
* nominal.sp with the waveforms of Y and Y_b exchanged: in every pair
* the output that must stay high falls. The deck must read the wrong
* output's level as a small swing, not a good one.
*
* Hand values (nominal.sp's swing and droop change places):
*   pair  swing_pct  droop_pct  delay_ps
*   00    2          30         175
*   01    3          25         225
*   10    1          35         125
*   11    4          20         275
*
*   swing_pct_min  1    (10)     swing_pct_max  4    (11)
*   droop_pct_max  35   (10)     delay_ps_max   275  (11)

Vy    Y   0 PWL(0      3.3
+              3.85n   3.3    4.05n   3.234  5.00n   3.234  5.10n   3.3
+              6.35n   3.3    6.65n   2.475  7.50n   2.475  7.60n   3.3
+              8.85n   3.3    8.95n   2.145  10.00n  2.145  10.10n  3.3
+              11.35n  3.3    11.75n  3.168  12.50n  3.168  12.60n  3.3)
Vy_b  Y_b 0 PWL(0      3.3
+              3.85n   3.3    4.05n   2.31   5.00n   2.31   5.10n   3.3
+              6.35n   3.3    6.65n   3.201  7.50n   3.201  7.60n   3.3
+              8.85n   3.3    8.95n   3.267  10.00n  3.267  10.10n  3.3
+              11.35n  3.3    11.75n  2.64   12.50n  2.64   12.60n  3.3)
