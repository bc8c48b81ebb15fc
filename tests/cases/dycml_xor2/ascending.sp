* ----------------------------------------------------------------------
* ascending.sp -- swing, droop and delay rising from 00 to 11
* ----------------------------------------------------------------------
* Timing as in nominal.sp. The least swing falls in the first pair; the
* greatest swing, droop and delay fall in the last.
*
* Hand values (delay_ps = 75 + ramp_ps / 2):
*   pair  low  v_low  swing_pct  v_high  droop_pct  ramp_ps  delay_ps
*   00    Y    2.706  18         3.267   1          100      125
*   01    Y_b  2.508  24         3.234   2          200      175
*   10    Y_b  2.409  27         3.201   3          300      225
*   11    Y    2.310  30         3.168   4          400      275
*
*   swing_pct_min  18   (00)     swing_pct_max  30   (11)
*   droop_pct_max  4    (11)     delay_ps_max   275  (11)

Vy    Y   0 PWL(0      3.3
+              3.85n   3.3    3.95n   2.706  5.00n   2.706  5.10n   3.3
+              6.35n   3.3    6.55n   3.234  7.50n   3.234  7.60n   3.3
+              8.85n   3.3    9.15n   3.201  10.00n  3.201  10.10n  3.3
+              11.35n  3.3    11.75n  2.31   12.50n  2.31   12.60n  3.3)
Vy_b  Y_b 0 PWL(0      3.3
+              3.85n   3.3    3.95n   3.267  5.00n   3.267  5.10n   3.3
+              6.35n   3.3    6.55n   2.508  7.50n   2.508  7.60n   3.3
+              8.85n   3.3    9.15n   2.409  10.00n  2.409  10.10n  3.3
+              11.35n  3.3    11.75n  3.168  12.50n  3.168  12.60n  3.3)
