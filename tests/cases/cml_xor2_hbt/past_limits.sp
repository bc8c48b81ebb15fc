* ----------------------------------------------------------------------
* past_limits.sp -- each gated figure just past its row
* ----------------------------------------------------------------------
* Replaces Xdut in bench/cml_xor2_hbt.sp. Outputs: low 2.739 V (17 %),
* high 3.267 V (1 %), except as listed; each output ramps for 100 ps
* from t_in + 100 ps (t_in = 2.5 k ns, step k = 1..8), except in step 2,
* which ramps from t_in + 576 ps.
*
*   step pair Y       Y_b     figure
*   1    01   3.267   2.739
*   2    11   2.739   3.267   delay 601 ps
*   3    10   3.267   2.6367  swing 100 (3.3 - 2.6367) / 3.3 = 20.1
*   4    00   2.8083  3.267   swing 100 (3.3 - 2.8083) / 3.3 = 14.9
*   5    10   3.267   2.739
*   6    11   2.739   3.1317  droop 100 (3.3 - 3.1317) / 3.3 = 5.1
*   7    01   3.267   2.739
*   8    00   2.739   3.267
*
* Delay: D = Y - Y_b goes from D0 to D1 along the ramp and crosses 0 at
* the share s = D0 / (D0 - D1); the input crosses at t_in + 25 ps.
*   step 2: D0 0.528, D1 -0.528, s 0.5: 576 + 50 - 25 = 601 ps
*   steps 1, 8: s 0.5, 125 ps; step 3: s 0.528 / 1.1583 = 0.455841,
*   120.584 ps; step 4: 0.6303 / 1.089 = 0.578788, 132.879 ps; step 5:
*   0.4587 / 0.9867 = 0.464883, 121.488 ps; step 6: 0.528 / 0.9207 =
*   0.573477, 132.348 ps; step 7: 0.3927 / 0.9207 = 0.426523, 117.652 ps
*
* Inner nets as nominal.sp, except: et dips to 0.19 V at 11 ns (10.9 to
* 11.1 ns), so Q7's Vce is 1.6 - 0.19 = 1.41; bs peaks at 3.815 V at
* 9 ns (8.9 to 9.1 ns), while B is low at 2.805 V, so Q8's reverse VBE
* is 1.01; bs_b stays at 2.41 V; eu1 has no dip. 20.1 uA flows out of
* A_b.
*   swing_pct_min 14.9 (under 15)   swing_pct_max 20.1 (over 20)
*   droop_pct_max 5.1 (over 5)      delay_ps_max 601 (over 600)
*   vce_max_v 1.41 (Q7, over 1.4)   vbe_reverse_max_v 1.01 (Q8, over 1.0)
*   iin_max_ua 20.1 (A_b, over 20)

Xdut  A A_b B B_b VBQ Y Y_b VDD VSS standin
.subckt standin A A_b B B_b VBQ Y Y_b VDD VSS
Vy    Y    0 PWL(0 2.739  2.6n 2.739  2.7n 3.267  5.576n 3.267  5.676n 2.739
+               7.6n 2.739  7.7n 3.267  10.1n 3.267  10.2n 2.8083  12.6n 2.8083
+               12.7n 3.267  15.1n 3.267  15.2n 2.739  17.6n 2.739  17.7n 3.267
+               20.1n 3.267  20.2n 2.739)
Vy_b  Y_b  0 PWL(0 3.267  2.6n 3.267  2.7n 2.739  5.576n 2.739  5.676n 3.267
+               7.6n 3.267  7.7n 2.6367  10.1n 2.6367  10.2n 3.267  12.6n 3.267
+               12.7n 2.739  15.1n 2.739  15.2n 3.1317  17.6n 3.1317  17.7n 2.739
+               20.1n 2.739  20.2n 3.267)
Veu1  eu1  0 2.2
Veu2  eu2  0 2.45
Vel   el   0 1.6
Vet   et   0 PWL(0 0.92  10.9n 0.92  11n 0.19  11.1n 0.92)
Vfc   fc   0 3.0
Vbs   bs   0 PWL(0 2.4  8.9n 2.4  9n 3.815  9.1n 2.4)
Vbs_b bs_b 0 2.41
Ia    A    VSS 5u
Ia_b  VSS  A_b 20.1u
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
