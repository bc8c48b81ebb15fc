* ----------------------------------------------------------------------
* swapped.sp -- nominal stand-in with Y and Y_b exchanged
* ----------------------------------------------------------------------
* nominal.sp with the waveforms of Y and Y_b exchanged: every output
* edge has the wrong sense. Into pair 01 Y - Y_b must rise; here it
* falls at 2.7 ns and next rises into pair 11, after pair 01 has ended.
* The deck must stop with the bench error of pair 0.

Vy    Y   0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234)
Vy_b  Y_b 0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
