* ----------------------------------------------------------------------
* stuck.sp -- the outputs stop moving after step 6
* ----------------------------------------------------------------------
* nominal.sp, except that Y and Y_b keep the levels of step 6 to the
* end. Y - Y_b has no rising crossing after 17.5 ns, so the delay of
* step 7 (index 6) is not measured and the deck must stop with its bench
* error.

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+              12.85n 3.201  15.1n 3.201  15.25n 2.508)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+              12.85n 2.211  15.1n 2.211  15.25n 3.234)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
