* ----------------------------------------------------------------------
* nominal.sp -- stand-in bias cell, worst device first or last
* ----------------------------------------------------------------------
* Replaces Xdut in bench/bias.sp. Sources inside the stand-in drive
* VBN, VBQ and the inner nets a (Q1's collector and base), e2 (Q2's
* emitter) and p (collector and base of Q3 to Q10). The replica tails
* are stand-ins too: the nMOS passes 100 uA/V x VGS, the npn13G2
* 1 mA/V x V(b), the rsil is 1 kohm.
*
* Hand values (VDD ramps 0 to 3.3 V over 1 us; settled at 2.9 us):
*   VBN 0 -> 1.3 V at 1 us: i_mcml_ua = 130, 100 (130 - 140) / 140 = -7.1429 %
*   VBQ 0 -> 0.6 V at 1 us: i_hbt_ua  = 600, 100 (600 - 500) / 500 = +20 %
*   i_err_pct_max = 20 (the HBT tail, second of the two)
*   a: 0, 0.9 V at 1 us, 1.2 V at 1.5 us, 0.9 V from 1.6 us
*     vce_q1_v = max v(a) = 1.2; vbe_reverse_q1_v = max -v(a) = 0 (t = 0)
*   e2: 0, 0.3 V at 0.2 us, 0 at 0.4 us, -0.2 V from 1 us
*     vce_q2_v = max (VBQ - e2) = 0.6 + 0.2 = 0.8
*     vbe_reverse_q2_v = max (e2 - VBQ) = 0.3 - 0.12 = 0.18 at 0.2 us
*   p: 0, -0.25 V at 0.3 us, 0.7 V from 1 us
*     vce_q3_v = max v(p) = 0.7; vbe_reverse_q3_v = max -v(p) = 0.25
*   vce_max_v = 1.2 (Q1, first)   vbe_reverse_max_v = 0.25 (Q3, last)

Xdut  VBN VBQ VDD VSS standin
.subckt standin VBN VBQ VDD VSS
Vbn   VBN 0 PWL(0 0  1u 1.3)
Vbq   VBQ 0 PWL(0 0  1u 0.6)
Va    a   0 PWL(0 0  1u 0.9  1.5u 1.2  1.6u 0.9)
Ve2   e2  0 PWL(0 0  0.2u 0.3  0.4u 0  1u -0.2)
Vp    p   0 PWL(0 0  0.3u -0.25  1u 0.7)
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
