* ----------------------------------------------------------------------
* stuck.sp -- both outputs stay at VDD in pair 10
* ----------------------------------------------------------------------
* nominal.sp, except that in pair 10 (8.75 to 10.0 ns) neither output
* falls. |Y - Y_b| is then 0 at the read instant, and the deck's
* crossing of half that value (0 V, rise=1) is never found: the .meas
* fails, and the deck must print "bench error: ..." and exit 1.

Vy    Y   0 PWL(0      3.3
+              3.85n   3.3    4.05n   2.31   5.00n   2.31   5.10n   3.3
+              6.35n   3.3    6.65n   3.201  7.50n   3.201  7.60n   3.3
+              11.35n  3.3    11.75n  2.64   12.50n  2.64   12.60n  3.3)
Vy_b  Y_b 0 PWL(0      3.3
+              3.85n   3.3    4.05n   3.234  5.00n   3.234  5.10n   3.3
+              6.35n   3.3    6.65n   2.475  7.50n   2.475  7.60n   3.3
+              11.35n  3.3    11.75n  3.168  12.50n  3.168  12.60n  3.3)
