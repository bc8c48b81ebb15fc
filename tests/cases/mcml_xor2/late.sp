* ----------------------------------------------------------------------
* late.sp -- the output of step 2 crosses after its step has ended
* ----------------------------------------------------------------------
* nominal.sp, except that the outputs start to move into step 2 (pair
* 11) at 7.45 ns and cross at 7.45 + 0.529 x 0.3 = 7.609 ns, after the
* read instant of step 2 (7.49 ns). The deck must stop with the bench
* error of step 2 (index 1): its crossing belongs to a later edge.

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   7.45n 3.201  7.75n 2.475
+              7.8n 2.475   7.9n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+              12.85n 3.201  15.1n 3.201  15.25n 2.508  17.6n 2.508  17.95n 3.234
+              20.1n 3.234  20.15n 2.607)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    7.45n 2.31   7.75n 3.267
+              7.8n 3.267   7.9n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+              12.85n 2.211  15.1n 2.211  15.25n 3.234  17.6n 3.234  17.95n 2.277
+              20.1n 2.277  20.15n 3.267)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
