* ----------------------------------------------------------------------
* stuck.sp -- outputs that stop switching after step 6
* ----------------------------------------------------------------------
* nominal.sp with Y and Y_b held at their step-6 levels from 15.25 ns
* on: the crossing of step 7 (0 to 7: index 6) is never found, so its
* measurement fails and the run must stop with a bench error.

Xdut  A A_b B B_b VBQ Y Y_b VDD VSS standin
.subckt standin A A_b B B_b VBQ Y Y_b VDD VSS
Vy    Y    0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+               7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+               12.85n 3.201  15.1n 3.201  15.25n 2.508)
Vy_b  Y_b  0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+               7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+               12.85n 2.211  15.1n 2.211  15.25n 3.234)
Veu1  eu1  0 PWL(0 2.2  3.4n 2.2  3.5n 1.9  3.6n 2.2)
Veu2  eu2  0 2.45
Vel   el   0 1.6
Vet   et   0 0.92
Vfc   fc   0 3.0
Vbs   bs   0 2.4
Vbs_b bs_b 0 PWL(0 2.41  3.9n 2.41  4n 2.9  4.1n 2.41)
Ia    A    VSS 5u
Ia_b  VSS  A_b 7u
Ib    B    VSS 3u
Ib_b  B_b  VSS 9u
Icell VDD  VSS 300u
Rvbq  VBQ  VSS 1meg
.ends
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Vbq   VBQ 0 1.8
Rbn   VBN VSS 1meg
.ends
