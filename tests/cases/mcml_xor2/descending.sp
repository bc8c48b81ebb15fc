* ----------------------------------------------------------------------
* descending.sp -- swing, droop and delay falling from pair to pair
* ----------------------------------------------------------------------
* Timing and hand formulas as in nominal.sp. The least swing is in the
* last pair, the greatest droop and delay in the first; of the rising
* edges (01, 10) and of the falling ones (11, 00) the first is slower.
*
*   pair  Y      Y_b    swing  droop  ramp  D0      D1      s         delay
*   00w   2.409  3.201  27     3      -
*   01    3.201  2.475  25     3      400   -0.792   0.726  0.521739  283.696
*   11    2.508  3.234  24     2      300    0.726  -0.726  0.500000  225.000
*   10    3.267  2.541  23     1      200   -0.726   0.726  0.500000  175.000
*   00    2.574  3.300  22     0      100    0.726  -0.726  0.500000  125.000
*
*   swing_pct_min 22 (00)  swing_pct_max 25 (01)  droop_pct_max 3 (01)
*   delay_ps_max 283.696 (01)  delay_lh_ps_max 283.696 (01)
*   delay_hl_ps_max 225.000 (11)
* energy as nominal.sp: energy_bias_fj 825, energy_fj 2475

Vy    Y   0 PWL(0 2.409  2.6n 2.409  3.0n 3.201   5.1n 3.201   5.4n 2.508
+              7.6n 2.508   7.8n 3.267   10.1n 3.267   10.2n 2.574)
Vy_b  Y_b 0 PWL(0 3.201  2.6n 3.201  3.0n 2.475   5.1n 2.475   5.4n 3.234
+              7.6n 3.234   7.8n 2.541   10.1n 2.541   10.2n 3.3)
Icell VDD VSS 200u
.subckt bias_hbt VBN VBQ VDD VSS
Ibias VDD VSS 100u
Rbn   VBN VSS 1meg
Rbq   VBQ VSS 1meg
.ends
