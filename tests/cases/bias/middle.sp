* ----------------------------------------------------------------------
* middle.sp -- the worst Vce and reverse VBE both in Q2
* ----------------------------------------------------------------------
* As nominal.sp, with the worst of both voltages in the device measured
* between the other two.
*
*   VBN 0 -> 1.47 V: i_mcml_ua = 147, +5 %
*   VBQ 0 -> 0.6 V:  i_hbt_ua  = 600, +20 %
*   i_err_pct_max = 20 (the HBT tail, second)
*   a: 0, -0.05 V at 0.2 us, 0.75 V from 1 us
*     vce_q1_v = 0.75, vbe_reverse_q1_v = 0.05
*   e2: 0, 0.5 V at 0.5 us, -0.6 V from 1 us; VBQ is 0.3 V at 0.5 us
*     vce_q2_v = 0.6 + 0.6 = 1.2, vbe_reverse_q2_v = 0.5 - 0.3 = 0.2
*   p: 0, -0.12 V at 0.6 us, 0.65 V from 1 us
*     vce_q3_v = 0.65, vbe_reverse_q3_v = 0.12
*   vce_max_v = 1.2 (Q2)   vbe_reverse_max_v = 0.2 (Q2)

Xdut  VBN VBQ VDD VSS standin
.subckt standin VBN VBQ VDD VSS
Vbn   VBN 0 PWL(0 0  1u 1.47)
Vbq   VBQ 0 PWL(0 0  1u 0.6)
Va    a   0 PWL(0 0  0.2u -0.05  1u 0.75)
Ve2   e2  0 PWL(0 0  0.5u 0.5  1u -0.6)
Vp    p   0 PWL(0 0  0.6u -0.12  1u 0.65)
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
