* ----------------------------------------------------------------------
* no_bias.sp -- nominal outputs, but no bias_hbt defined
* ----------------------------------------------------------------------
* nominal.sp without its stand-in bias_hbt: the deck's Xbias line names
* a subcircuit that does not exist, and ngspice stops. The run must
* fail.

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234)
Icell VDD VSS 200u
