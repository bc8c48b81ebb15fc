* ----------------------------------------------------------------------
* nominal.sp -- stand-in outputs and inner nets of cml_xor2_hbt
* ----------------------------------------------------------------------
* Replaces Xdut in bench/cml_xor2_hbt.sp. Y and Y_b are those of
* tests/cases/mcml_xor2/nominal.sp (same steps, same hand values for
* swing, droop and delay). The inner nets of the schematic are sources
* inside the stand-in, at constant levels with two short peaks; current
* sources load the input pins; the stand-in bias sets VBQ to 1.8 V.
*
* Inputs from the bench: high 3.3 V, low 2.805 V. A high from 5.05 to
* 10 ns and 12.55 to 17.5 ns; B high from 2.55 to 7.5 ns and 15.05 to
* 20 ns; A_b and B_b the complements.
*
* Nets: eu1 2.2 V with a dip to 1.9 V at 3.5 ns (3.4 to 3.6 ns), eu2
* 2.45, el 1.6, et 0.92, fc 3.0, bs 2.4, bs_b 2.41 with a peak of 2.9 V
* at 4 ns (3.9 to 4.1 ns), VBQ 1.8.
*
* Hand values, largest over the run (C B E as in the bench):
*   Vce:  Q1 3.201 - 1.9 = 1.301 (Y at the dip)   Q2 3.267 - 2.2 = 1.067
*         Q3 3.267 - 2.45 = 0.817   Q4 3.234 - 2.45 = 0.784
*         Q5 2.2 - 1.6 = 0.6   Q6 2.45 - 1.6 = 0.85   Q7 1.6 - 0.92 = 0.68
*         Q8 3.0 - 2.4 = 0.6   Q9 3.0 - 2.41 = 0.59
*         vce_max_v 1.301 (Q1, the first)
*   reverse VBE (E - B): Q1, Q2 2.2 - 2.805 = -0.605; Q3, Q4 2.45 -
*         2.805 = -0.355; Q5 1.6 - 2.4 = -0.8; Q6 1.6 - 2.41 = -0.81;
*         Q7 0.92 - 1.8 = -0.88; Q8 2.4 - 2.805 = -0.405; Q9 2.9 -
*         2.805 = 0.095 (peak while B_b is low)
*         vbe_reverse_max_v 0.095 (Q9, the last)
*   forward VBC (B - C): Q1 A - Y, 3.3 - 2.475 = 0.825 (5.4 to 7.6 ns);
*         Q2 A_b - Y_b, 3.3 - 2.145 = 1.155 (10.05 to 10.1 ns: A_b is
*         high, Y_b not yet risen); Q3 A - Y_b, 3.3 - 2.145 = 1.155 (7.7
*         to 10 ns); Q4 A_b - Y, 3.3 - 2.508 = 0.792 (17.55 to 17.6 ns);
*         Q5 2.4 - 1.9 = 0.5 (dip); Q6 2.9 - 2.45 = 0.45 (peak); Q7 1.8
*         - 1.6 = 0.2; Q8, Q9 3.3 - 3.0 = 0.3
*         vbc_forward_max_v 1.155 (Q2 and Q3 alike)
*   input current: A 5, A_b 7 (out of the pin), B 3, B_b 9 uA;
*         iin_max_ua 9 (B_b, the last pin)
*   energy per 2.5 ns step, VDD = 3.3 V: bias 3.3 x 100 uA x 2.5 ns =
*         825 fJ; cell 3.3 x 300 uA x 2.5 ns = 2475 fJ; energy_fj 3300.
*         The input pins' sources are not supplies.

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
