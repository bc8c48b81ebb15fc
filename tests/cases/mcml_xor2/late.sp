* ----------------------------------------------------------------------
* late.sp -- the output of pair 11 crosses after its pair has ended
* ----------------------------------------------------------------------
* nominal.sp, except that the outputs start to move into pair 11 at
* 7.45 ns and cross at 7.45 + 0.529 x 0.3 = 7.609 ns, after the read
* instant of pair 11 (7.49 ns). The deck must stop with the bench error
* of pair 11 (index 1): its crossing belongs to a later edge.

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   7.45n 3.201  7.75n 2.475
+              7.8n 2.475   7.9n 3.168   10.1n 3.168   10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    7.45n 2.31   7.75n 3.267
+              7.8n 3.267   7.9n 2.145   10.1n 2.145   10.5n 3.234)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
