* ----------------------------------------------------------------------
* vce_1p41.sp -- a Vce just past the 1.4 V row
* ----------------------------------------------------------------------
* nominal.sp, except that a peaks at 1.41 V at 1.5 us: vce_max_v = 1.41,
* over the rows' 1.4 V.

Xdut  VBN VBQ VDD VSS standin
.subckt standin VBN VBQ VDD VSS
Vbn   VBN 0 PWL(0 0  1u 1.3)
Vbq   VBQ 0 PWL(0 0  1u 0.6)
Va    a   0 PWL(0 0  1u 0.9  1.5u 1.41  1.6u 0.9)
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
