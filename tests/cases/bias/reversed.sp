* ----------------------------------------------------------------------
* reversed.sp -- the worst device and tail in the other order
* ----------------------------------------------------------------------
* As nominal.sp, with the worst Vce in Q3 to Q10 (net p), the worst
* reverse VBE in Q1 and the worst current error in the MCML tail.
*
*   VBN 0 -> 1.61 V: i_mcml_ua = 161, +15 %
*   VBQ 0 -> 0.55 V: i_hbt_ua  = 550, +10 %
*   i_err_pct_max = 15 (the MCML tail, first)
*   a: 0, -0.25 V at 0.3 us, 0.8 V from 1 us
*     vce_q1_v = 0.8, vbe_reverse_q1_v = 0.25
*   e2: 0, -0.7 V from 1 us
*     vce_q2_v = 0.55 + 0.7 = 1.25, vbe_reverse_q2_v = 0 (t = 0)
*   p: 0, -0.1 V at 0.5 us, 1.3 V from 1 us
*     vce_q3_v = 1.3, vbe_reverse_q3_v = 0.1
*   vce_max_v = 1.3 (Q3, last)   vbe_reverse_max_v = 0.25 (Q1, first)

Xdut  VBN VBQ VDD VSS standin
.subckt standin VBN VBQ VDD VSS
Vbn   VBN 0 PWL(0 0  1u 1.61)
Vbq   VBQ 0 PWL(0 0  1u 0.55)
Va    a   0 PWL(0 0  0.3u -0.25  1u 0.8)
Ve2   e2  0 PWL(0 0  1u -0.7)
Vp    p   0 PWL(0 0  0.5u -0.1  1u 1.3)
.ends
* device stand-ins for the replica tails: no kit model is loaded
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
Gds d s g s 100u
.ends
.subckt npn13G2 c b e s Nx=1
Gce c e b 0 1m
.ends
.subckt rsil 1 2 bn w=1u l=1u m=1 b=0
R1 1 2 1k
.ends
