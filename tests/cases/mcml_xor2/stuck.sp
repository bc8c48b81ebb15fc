* ----------------------------------------------------------------------
* stuck.sp -- the outputs do not move into pair 10
* ----------------------------------------------------------------------
* nominal.sp, except that Y and Y_b keep the levels of pair 11 through
* pair 10. Y - Y_b has no rising crossing after 7.5 ns, so the delay
* of pair 10 (index 2) is not measured and the deck must stop with its
* bench error.

Vy    Y   0 PWL(0 2.64   2.6n 2.64   2.8n 3.201   5.1n 3.201   5.4n 2.475
+              10.1n 2.475  10.5n 2.64)
Vy_b  Y_b 0 PWL(0 3.234  2.6n 3.234  2.8n 2.31    5.1n 2.31    5.4n 3.267
+              10.1n 3.267  10.5n 3.234)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
