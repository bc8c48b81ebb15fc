* ----------------------------------------------------------------------
* garbled_dropped.sp -- resistor line without a value
* ----------------------------------------------------------------------
* nominal.sp plus "Rleak Y 0", which ngspice drops with "Warning: ...
* is not a valid resistor instance line, ignored!" and then runs on to
* exit status 0 with every figure. bench::run_deck must fail.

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
Rleak Y   0
