* ----------------------------------------------------------------------
* reversed.sp -- worst Vce last, worst reverse VBE and current first
* ----------------------------------------------------------------------
* nominal.sp with other peaks and pin currents, so that each worst sits
* at the other end of the device or pin list:
*   eu1 peaks at 2.9 V at 3.5 ns (3.4 to 3.6 ns), while A is low
*   bs_b dips to 1.65 V at 4 ns (3.9 to 4.1 ns)
*   fc dips to 1.9 V at 9 ns (8.9 to 9.1 ns), while B_b is high
*   pins: A 9, A_b 7 (out of the pin), B 3, B_b 5 uA
* Y, Y_b, swing, droop, delay and energy are those of nominal.sp.
*
* Hand values, largest over the run (C B E as in the bench):
*   Vce:  Q1 3.234 - 2.2 = 1.034 (Y peaks at 3.234)
*         Q2 3.267 - 2.2 = 1.067   Q3 0.817   Q4 0.784
*         Q5 2.9 - 1.6 = 1.3 (peak)   Q6 0.85   Q7 0.68
*         Q8 3.0 - 2.4 = 0.6   Q9 3.0 - 1.65 = 1.35 (dip)
*         vce_max_v 1.35 (Q9, the last)
*   reverse VBE (E - B): Q1 2.9 - 2.805 = 0.095 (peak, A low); Q2 2.9 -
*         3.3 = -0.4 at the peak, -0.605 elsewhere, so -0.4; Q3, Q4
*         -0.355; Q5 -0.8; Q6 1.6 - 1.65 = -0.05 (dip); Q7 -0.88; Q8
*         -0.405; Q9 2.41 - 2.805 = -0.395
*         vbe_reverse_max_v 0.095 (Q1, the first)
*   forward VBC (B - C): Q1 0.825; Q2 1.155; Q3 1.155; Q4 0.792; Q5
*         2.4 - 2.2 = 0.2; Q6 2.41 - 2.45 = -0.04; Q7 0.2; Q8 2.805 -
*         1.9 = 0.905 (dip, B low); Q9 3.3 - 1.9 = 1.4 (dip, B_b high)
*         vbc_forward_max_v 1.4 (Q9, the last)
*   input current: iin_max_ua 9 (A, the first pin)

Xdut  A A_b B B_b VBQ Y Y_b VDD VSS standin
.subckt standin A A_b B B_b VBQ Y Y_b VDD VSS
Vy    Y    0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+               7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+               12.85n 3.201  15.1n 3.201  15.25n 2.508  17.6n 2.508  17.95n 3.234
+               20.1n 3.234  20.15n 2.607)
Vy_b  Y_b  0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+               7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+               12.85n 2.211  15.1n 2.211  15.25n 3.234  17.6n 3.234  17.95n 2.277
+               20.1n 2.277  20.15n 3.267)
Veu1  eu1  0 PWL(0 2.2  3.4n 2.2  3.5n 2.9  3.6n 2.2)
Veu2  eu2  0 2.45
Vel   el   0 1.6
Vet   et   0 0.92
Vfc   fc   0 PWL(0 3.0  8.9n 3.0  9n 1.9  9.1n 3.0)
Vbs   bs   0 2.4
Vbs_b bs_b 0 PWL(0 2.41  3.9n 2.41  4n 1.65  4.1n 2.41)
Ia    A    VSS 9u
Ia_b  VSS  A_b 7u
Ib    B    VSS 3u
Ib_b  B_b  VSS 5u
Icell VDD  VSS 300u
Rvbq  VBQ  VSS 1meg
.ends
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Vbq   VBQ 0 1.8
Rbn   VBN VSS 1meg
.ends
