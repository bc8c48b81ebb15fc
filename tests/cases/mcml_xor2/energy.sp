* ----------------------------------------------------------------------
* energy.sp -- a cell current that steps up each pair
* ----------------------------------------------------------------------
* nominal.sp's outputs. Icell draws 100, 200, 300 and 400 uA from VDD
* in pairs 01, 11, 10 and 00, with 10 ps steps centred on the pair
* boundaries; the stand-in bias_hbt draws 100 uA from VDDB.
*   mean cell energy = 3.3 x (100 + 200 + 300 + 400) / 4 uA x 2.5 ns
*                    = 2062.5 fJ (the centred steps add nothing to the
*                    mean over the four pairs)
*   energy_bias_fj   = 825
*   energy_fj        = 2887.5

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              7.6n 2.475   7.7n 3.168   10.1n 3.168   10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              7.6n 3.267   7.7n 2.145   10.1n 2.145   10.5n 3.234)
Icell VDD VSS PWL(0 100u  4.995n 100u  5.005n 200u  7.495n 200u  7.505n 300u
+              9.995n 300u  10.005n 400u)
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
