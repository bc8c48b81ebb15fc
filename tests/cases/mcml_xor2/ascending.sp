* ----------------------------------------------------------------------
* ascending.sp -- swing, droop and delay rising from pair to pair
* ----------------------------------------------------------------------
* Timing and hand formulas as in nominal.sp. The least swing is in the
* first pair, the greatest droop and delay in the last; of the rising
* edges (01, 10) and of the falling ones (11, 00) the last is slower.
*
*   pair  Y      Y_b    swing  droop  ramp  D0      D1      s         delay
*   00w   2.442  3.102  26     6      -
*   01    3.300  2.574  22     0      100   -0.660   0.726  0.476190  122.619
*   11    2.541  3.267  23     1      200    0.726  -0.726  0.500000  175.000
*   10    3.234  2.508  24     2      300   -0.726   0.726  0.500000  225.000
*   00    2.475  3.201  25     3      400    0.726  -0.726  0.500000  275.000
*
*   swing_pct_min 22 (01)  swing_pct_max 25 (00)  droop_pct_max 3 (00)
*   delay_ps_max 275.000 (00)  delay_lh_ps_max 225.000 (10)
*   delay_hl_ps_max 275.000 (00)
* energy as nominal.sp: energy_bias_fj 825, energy_fj 2475

Vy    Y   0 PWL(0 2.442  2.6n 2.442  2.7n 3.3     5.1n 3.3     5.3n 2.541
+              7.6n 2.541   7.9n 3.234   10.1n 3.234   10.5n 2.475)
Vy_b  Y_b 0 PWL(0 3.102  2.6n 3.102  2.7n 2.574   5.1n 2.574   5.3n 3.267
+              7.6n 3.267   7.9n 2.508   10.1n 2.508   10.5n 3.201)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
