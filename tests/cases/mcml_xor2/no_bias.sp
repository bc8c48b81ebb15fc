* ----------------------------------------------------------------------
* no_bias.sp -- nominal outputs, but no bias_hbt defined
* ----------------------------------------------------------------------
* nominal.sp without its stand-in bias_hbt: the deck's Xbias line names
* a subcircuit that does not exist, and ngspice stops. The run must
* fail.

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+              12.85n 3.201  15.1n 3.201  15.25n 2.508  17.6n 2.508  17.95n 3.234
+              20.1n 3.234  20.15n 2.607)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+              12.85n 2.211  15.1n 2.211  15.25n 3.234  17.6n 3.234  17.95n 2.277
+              20.1n 2.277  20.15n 3.267)
Icell VDD VSS 200u
