* ----------------------------------------------------------------------
* negative_droop.sp -- every high output above VDD
* ----------------------------------------------------------------------
* nominal.sp's timing, with each high output lifted above VDD, as a
* current pushed into the output would do. droop_pct is negative in
* every pair and droop_pct_max keeps its sign (review R20).
*
*   pair  high output  droop_pct
*   01    Y   3.3033   -0.10
*   11    Y_b 3.3330   -1.00
*   10    Y   3.3165   -0.50
*   00    Y_b 3.30495  -0.15
*   droop_pct_max -0.10 (01)

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.3033  5.1n 3.3033  5.4n 2.475
+              7.6n 2.475   7.7n 3.3165  10.1n 3.3165  10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.333
+              7.6n 3.333   7.7n 2.145   10.1n 2.145   10.5n 3.30495)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
