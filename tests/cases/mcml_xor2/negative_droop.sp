* ----------------------------------------------------------------------
* negative_droop.sp -- every high output above VDD
* ----------------------------------------------------------------------
* nominal.sp's timing and lows, with each high output lifted above VDD,
* as a current pushed into the output would do. Droop is negative in
* every step and keeps its sign (review R20).
*
*   step pair high output  droop
*   1    01   Y   3.3033   -0.10
*   2    11   Y_b 3.333    -1.00
*   3    10   Y   3.3165   -0.50
*   4    00   Y_b 3.30495  -0.15
*   5    10   Y   3.3066   -0.20
*   6    11   Y_b 3.3198   -0.60
*   7    01   Y   3.3099   -0.30
*   8    00   Y_b 3.3132   -0.40
*   droop_pct_01 -0.10  _11 -0.60  _10 -0.20  _00 -0.15
*   droop_pct_max -0.10 (step 1)

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.3033  5.1n 3.3033  5.4n 2.475
+              7.6n 2.475   7.7n 3.3165  10.1n 3.3165  10.5n 2.64   12.6n 2.64
+              12.85n 3.3066 15.1n 3.3066 15.25n 2.508  17.6n 2.508  17.95n 3.3099
+              20.1n 3.3099 20.15n 2.607)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.333
+              7.6n 3.333   7.7n 2.145   10.1n 2.145   10.5n 3.30495 12.6n 3.30495
+              12.85n 2.211  15.1n 2.211  15.25n 3.3198 17.6n 3.3198 17.95n 2.277
+              20.1n 2.277  20.15n 3.3132)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
