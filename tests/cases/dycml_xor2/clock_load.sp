* ----------------------------------------------------------------------
* clock_load.sp -- capacitive clock load of 100 fF
* ----------------------------------------------------------------------
* nominal.sp's outputs, plus 100 fF from CLK to VSS, the kind of load a
* cell's clock pin is. By doc/measurements.md the clock's share is the
* charge drawn from the clock over one period times its voltage:
*   charge         100 fF x 3.3 V = 330 fC on each rising edge
*   energy_clk_fj  330 fC x 3.3 V = 1089.0 fJ
*   energy_fj      0 (VDD) + 1089.0 = 1089.0
* An integral of -v*i of Vclk would take the 544.5 fJ of the rising
* edge back on the falling edge and print about 2 fJ; the deck counts
* the charge that Vclk delivers, times VDD (tests/bench.test, 4.6b).

Cclk  CLK VSS 100f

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
