v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_hbt -- VBE-referenced bias: VBN for nMOS tails, VBQ for npn tails} -420 -640 0 0 0.4 0.4 {}
T {pMOS mirror} 40 -540 0 0 0.3 0.3 {}
T {loop: VBE of Q1 across R1 to R4} 40 -330 0 0 0.3 0.3 {}
T {VBN diode} 500 -330 0 0 0.3 0.3 {}
T {start-up} 920 -540 0 0 0.3 0.3 {}
T {VBQ: Q2 over R5 to R8} 760 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=M1
l=2.0u
w=4.0u
ng=2
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -440 0 0 {name=M2
l=2.0u
w=4.0u
ng=2
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -440 0 0 {name=M3
l=2.0u
w=4.0u
ng=2
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -440 0 0 {name=M4
l=2.0u
w=4.0u
ng=2
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -240 0 0 {name=M5
l=2.0u
w=4.0u
ng=2
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M6
l=2.0u
w=4.0u
ng=2
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -240 0 0 {name=M7
l=1.0u
w=4.0u
ng=2
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -440 0 0 {name=M8
l=10.0u
w=0.5u
ng=1
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -240 0 0 {name=M9
l=0.6u
w=1.0u
ng=1
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -240 0 0 {name=M10
l=0.6u
w=0.5u
ng=1
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 240 -60 0 0 {name=Q1
model=npn13G2
Nx=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 720 -240 0 0 {name=Q2
model=npn13G2
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1
w=0.5e-6
l=15e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R2
w=0.5e-6
l=15e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=R3
w=0.5e-6
l=15e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R4
w=0.5e-6
l=15e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 -60 0 0 {name=R5
w=0.5e-6
l=18e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=R6
w=0.5e-6
l=18e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 140 0 0 {name=R7
w=0.5e-6
l=18e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=R8
w=0.5e-6
l=18e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/opin.sym} -400 -440 0 0 {name=p1 lab=VBN}
C {devices/opin.sym} -400 -400 0 0 {name=p2 lab=VBQ}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 lab=vp}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 260 -410 0 1 {name=l7 lab=vn}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l10 lab=vp}
C {devices/lab_pin.sym} 500 -410 0 1 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l15 lab=VBQ}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l17 lab=vn}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l19 lab=a}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l21 lab=vp}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l22 lab=vn}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l33 lab=s}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l34 lab=vn}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l37 lab=vp}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l38 lab=s}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l41 lab=a}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l45 lab=VBQ}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l46 lab=VBQ}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l47 lab=e2}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l49 lab=b}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l50 lab=r1}
C {devices/lab_pin.sym} 0 10 0 0 {name=l51 lab=r1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l52 lab=r2}
C {devices/lab_pin.sym} 0 110 0 0 {name=l53 lab=r2}
C {devices/lab_pin.sym} 0 170 0 0 {name=l54 lab=r3}
C {devices/lab_pin.sym} 0 210 0 0 {name=l55 lab=r3}
C {devices/lab_pin.sym} 0 270 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l57 lab=e2}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l58 lab=r5}
C {devices/lab_pin.sym} 720 10 0 0 {name=l59 lab=r5}
C {devices/lab_pin.sym} 720 70 0 0 {name=l60 lab=r6}
C {devices/lab_pin.sym} 720 110 0 0 {name=l61 lab=r6}
C {devices/lab_pin.sym} 720 170 0 0 {name=l62 lab=r7}
C {devices/lab_pin.sym} 720 210 0 0 {name=l63 lab=r7}
C {devices/lab_pin.sym} 720 270 0 0 {name=l64 lab=VSS}
