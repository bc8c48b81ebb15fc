* ----------------------------------------------------------------------
* descending.sp -- swing, droop and delay falling from 00 to 11
* ----------------------------------------------------------------------
* ascending.sp with the pairs in reverse order: the greatest swing,
* droop and delay fall in the first pair, the least swing in the last.
*
* Hand values (delay_ps = 75 + ramp_ps / 2):
*   pair  low  v_low  swing_pct  v_high  droop_pct  ramp_ps  delay_ps
*   00    Y    2.310  30         3.168   4          400      275
*   01    Y_b  2.409  27         3.201   3          300      225
*   10    Y_b  2.508  24         3.234   2          200      175
*   11    Y    2.706  18         3.267   1          100      125
*
*   swing_pct_min  18   (11)     swing_pct_max  30   (00)
*   droop_pct_max  4    (00)     delay_ps_max   275  (00)

Vy    Y   0 PWL(0      3.3
+              3.85n   3.3    4.25n   2.31   5.00n   2.31   5.10n   3.3
+              6.35n   3.3    6.65n   3.201  7.50n   3.201  7.60n   3.3
+              8.85n   3.3    9.05n   3.234  10.00n  3.234  10.10n  3.3
+              11.35n  3.3    11.45n  2.706  12.50n  2.706  12.60n  3.3)
Vy_b  Y_b 0 PWL(0      3.3
+              3.85n   3.3    4.25n   3.168  5.00n   3.168  5.10n   3.3
+              6.35n   3.3    6.65n   2.409  7.50n   2.409  7.60n   3.3
+              8.85n   3.3    9.05n   2.508  10.00n  2.508  10.10n  3.3
+              11.35n  3.3    11.45n  3.267  12.50n  3.267  12.60n  3.3)
