* ----------------------------------------------------------------------
* vbc_0p31.sp -- forward VBC just past the 0.3 V stretch row
* ----------------------------------------------------------------------
* Replaces Xdut in bench/cml_xor2_hbt.sp. Outputs swing between 3.267 V
* and 3.01 V, so that no upper-quad base (at most 3.3 V) sits more than
* 0.29 V over its collector; each output ramps for 100 ps from t_in +
* 100 ps, in the steps of nominal.sp. Inner nets as nominal.sp without
* its peaks, except el 1.49 V and fc 3.05 V.
* Hand values, forward VBC (B - C): Q1 to Q4 3.3 - 3.01 = 0.29; Q5
* 2.4 - 2.2 = 0.2; Q6 2.41 - 2.45 = -0.04; Q7 1.8 - 1.49 = 0.31; Q8, Q9
* 3.3 - 3.05 = 0.25.
*   vbc_forward_max_v 0.31 (Q7, over 0.3)

Xdut  A A_b B B_b VBQ Y Y_b VDD VSS standin
.subckt standin A A_b B B_b VBQ Y Y_b VDD VSS
Vy    Y    0 PWL(0 3.01   2.6n 3.01   2.7n 3.267  5.1n 3.267  5.2n 3.01
+               7.6n 3.01   7.7n 3.267  10.1n 3.267  10.2n 3.01  12.6n 3.01
+               12.7n 3.267  15.1n 3.267  15.2n 3.01  17.6n 3.01  17.7n 3.267
+               20.1n 3.267  20.2n 3.01)
Vy_b  Y_b  0 PWL(0 3.267  2.6n 3.267  2.7n 3.01   5.1n 3.01   5.2n 3.267
+               7.6n 3.267  7.7n 3.01   10.1n 3.01  10.2n 3.267  12.6n 3.267
+               12.7n 3.01   15.1n 3.01   15.2n 3.267  17.6n 3.267  17.7n 3.01
+               20.1n 3.01   20.2n 3.267)
Veu1  eu1  0 2.2
Veu2  eu2  0 2.45
Vel   el   0 1.49
Vet   et   0 0.92
Vfc   fc   0 3.05
Vbs   bs   0 2.4
Vbs_b bs_b 0 2.41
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
