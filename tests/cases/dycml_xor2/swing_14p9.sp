* ----------------------------------------------------------------------
* swing_14p9.sp -- swing of 14.9 % in pair 10 only
* ----------------------------------------------------------------------
* Timing as in nominal.sp, every ramp 200 ps (delay 175 ps). Pairs 00,
* 01 and 11 swing 30 % (2.310 V) with 2 % droop (3.234 V); in pair 10
* Y_b falls to 3.3 (1 - 0.149) = 2.8083 V only.
*
* Hand values:
*   swing_pct_10   14.9     swing_pct_min  14.9, under 15
*   swing_pct_max  30       droop_pct_max  2      delay_ps_max  175

Vy    Y   0 PWL(0      3.3
+              3.85n   3.3    4.05n   2.31   5.00n   2.31   5.10n   3.3
+              6.35n   3.3    6.55n   3.234  7.50n   3.234  7.60n   3.3
+              8.85n   3.3    9.05n   3.234  10.00n  3.234  10.10n  3.3
+              11.35n  3.3    11.55n  2.31   12.50n  2.31   12.60n  3.3)
Vy_b  Y_b 0 PWL(0      3.3
+              3.85n   3.3    4.05n   3.234  5.00n   3.234  5.10n   3.3
+              6.35n   3.3    6.55n   2.31   7.50n   2.31   7.60n   3.3
+              8.85n   3.3    9.05n   2.8083 10.00n  2.8083 10.10n  3.3
+              11.35n  3.3    11.55n  3.234  12.50n  3.234  12.60n  3.3)
