* ----------------------------------------------------------------------
* energy.sp -- a cell current that steps up each step
* ----------------------------------------------------------------------
* nominal.sp's outputs. Icell draws 100, 200, ... 800 uA from VDD in
* steps 1 to 8, with 10 ps ramps centred on the step boundaries; the
* stand-in bias_hbt draws 100 uA from VDDB.
*   mean cell energy = 3.3 x (100 + 200 + ... + 800) / 8 uA x 2.5 ns
*                    = 3712.5 fJ (the centred ramps add nothing to the
*                    mean over the eight steps)
*   energy_bias_fj   = 825
*   energy_fj        = 4537.5

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64   12.6n 2.64
+              12.85n 3.201  15.1n 3.201  15.25n 2.508  17.6n 2.508  17.95n 3.234
+              20.1n 3.234  20.15n 2.607)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234  12.6n 3.234
+              12.85n 2.211  15.1n 2.211  15.25n 3.234  17.6n 3.234  17.95n 2.277
+              20.1n 2.277  20.15n 3.267)
Icell VDD VSS PWL(0 100u  4.995n 100u  5.005n 200u  7.495n 200u  7.505n 300u
+              9.995n 300u  10.005n 400u  12.495n 400u  12.505n 500u
+              14.995n 500u  15.005n 600u  17.495n 600u  17.505n 700u
+              19.995n 700u  20.005n 800u)
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
