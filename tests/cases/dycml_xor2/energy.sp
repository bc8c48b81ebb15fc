* ----------------------------------------------------------------------
* energy.sp -- known loads on VDD and CLK
* ----------------------------------------------------------------------
* nominal.sp's outputs, plus a current sink on VDD that steps up each
* pair and a current pulse on CLK, stepping down each pair, within each
* flat clock top. The deck integrates -v*i of Vvdd and Vclk from t_clk
* to t_clk + 2.5 ns.
*
* Hand values:
*   Ivdd   3.3 V x I x 2.5 ns, I stepping up by 100 uA over the first
*          1 ps of pairs 01, 10 and 11, which costs each of them
*          3.3 V x 100 uA x 0.5 ps = 0.165 fJ:
*          pair 00  100 uA   825.000 fJ    pair 10  300 uA  2474.835 fJ
*          pair 01  200 uA  1649.835 fJ    pair 11  400 uA  3299.835 fJ
*          mean 2062.376 fJ
*   Iclk   I for 0.999 ns plus two 1 ps edges (1.000 ns of full
*          current) from t_clk + 150 ps, while CLK is flat at 3.3 V:
*          3.3 V x I x 1.000 ns
*          pair 00  400 uA  1320.000 fJ    pair 10  200 uA   660.000 fJ
*          pair 01  300 uA   990.000 fJ    pair 11  100 uA   330.000 fJ
*          mean 825.000 fJ
*   energy_fj      = 2062.376 + 825.000 = 2887.376
*   energy_clk_fj  = 825.000
* Swing, droop and delay are those of nominal.sp.

Ivdd  VDD VSS PWL(0      100u
+              6.250n  100u   6.251n  200u   8.750n  200u   8.751n  300u
+              11.250n 300u   11.251n 400u)
Iclk  CLK VSS PWL(0      0
+              3.900n  0      3.901n  400u   4.900n  400u   4.901n  0
+              6.400n  0      6.401n  300u   7.400n  300u   7.401n  0
+              8.900n  0      8.901n  200u   9.900n  200u   9.901n  0
+              11.400n 0      11.401n 100u   12.400n 100u   12.401n 0)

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
