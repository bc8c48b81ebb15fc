v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_xor2_hbt -- npn13G2 Gilbert XOR2, rsil loads, degenerated tail} -420 -640 0 0 0.4 0.4 {}
T {loads} 40 -560 0 0 0.3 0.3 {}
T {upper quad: A, unshifted} 40 -380 0 0 0.3 0.3 {}
T {lower pair and bleed} 40 -180 0 0 0.3 0.3 {}
T {tail: VBQ over R3} 40 20 0 0 0.3 0.3 {}
T {B followers and sinks} 760 -380 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -480 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -440 0 0 {name=p2 lab=A_b}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -400 -360 0 0 {name=p4 lab=B_b}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=VBQ}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -400 -240 0 0 {name=p7 lab=Y_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rsil.sym} 40 -480 0 0 {name=R1
w=0.5e-6
l=47.56e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -510 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 40 -450 0 1 {name=l2 lab=Y}
C {sg13g2_pr/rsil.sym} 240 -480 0 0 {name=R2
w=0.5e-6
l=47.56e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -510 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l4 lab=Y_b}
C {sg13g2_pr/npn13G2.sym} 40 -300 0 0 {name=Q1
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l7 lab=eu1}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 -300 0 0 {name=Q2
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l9 lab=Y_b}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l10 lab=A_b}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l11 lab=eu1}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 -300 0 0 {name=Q3
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l13 lab=Y_b}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l15 lab=eu2}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 -300 0 0 {name=Q4
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l18 lab=A_b}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l19 lab=eu2}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 140 -100 0 0 {name=Q5
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l21 lab=eu1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l22 lab=bs}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l23 lab=el}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 540 -100 0 0 {name=Q6
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l25 lab=eu2}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l26 lab=bs_b}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l27 lab=el}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rsil.sym} 340 -100 0 0 {name=R7
w=0.5e-6
l=214.5e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l29 lab=eu1}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l30 lab=eu2}
C {sg13g2_pr/npn13G2.sym} 340 100 0 0 {name=Q7
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 70 0 1 {name=l31 lab=el}
C {devices/lab_pin.sym} 320 100 0 0 {name=l32 lab=VBQ}
C {devices/lab_pin.sym} 360 130 0 1 {name=l33 lab=et}
C {devices/lab_pin.sym} 360 100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/rsil.sym} 360 220 0 0 {name=R3
w=0.5e-6
l=64.5e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 190 0 1 {name=l35 lab=et}
C {devices/lab_pin.sym} 360 250 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/rsil.sym} 840 -480 0 0 {name=R4
w=0.5e-6
l=50e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l38 lab=fc}
C {sg13g2_pr/npn13G2.sym} 840 -300 0 0 {name=Q8
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l39 lab=fc}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l40 lab=B}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l41 lab=bs}
C {devices/lab_pin.sym} 860 -300 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 -300 0 0 {name=Q9
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l43 lab=fc}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l44 lab=B_b}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l45 lab=bs_b}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/rsil.sym} 860 -160 0 0 {name=R5
w=0.5e-6
l=572e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l47 lab=bs}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rsil.sym} 1060 -160 0 0 {name=R6
w=0.5e-6
l=572e-6
model=rsil
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l49 lab=bs_b}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l50 lab=VSS}
