v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_hbt -- PTAT plus CTAT bias: VBN for nMOS tails, VBQ for npn tails} -420 -640 0 0 0.4 0.4 {}
T {pMOS mirror} 40 -540 0 0 0.3 0.3 {}
T {loop: Q1 with Rca against Q3 to Q10 over Rp, with Rcb} -360 -330 0 0 0.3 0.3 {}
T {VBN diode} 500 -330 0 0 0.3 0.3 {}
T {start-up} 920 -540 0 0 0.3 0.3 {}
T {VBQ: Q2 over R5 to R9} 760 -330 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 940 -440 0 0 {name=l30 lab=vn}
C {devices/lab_pin.sym} 980 -410 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l33 lab=s}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l34 lab=vn}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l35 lab=a}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l37 lab=vp}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l38 lab=s}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l39 lab=a}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l41 lab=a}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l45 lab=VBQ}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l46 lab=VBQ}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l47 lab=e2}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 360 -60 0 0 {name=Rca1
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l50 lab=ca1}
C {sg13g2_pr/rppd.sym} 360 40 0 0 {name=Rca2
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 10 0 0 {name=l51 lab=ca1}
C {devices/lab_pin.sym} 360 70 0 0 {name=l52 lab=ca2}
C {sg13g2_pr/rppd.sym} 360 140 0 0 {name=Rca3
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 110 0 0 {name=l53 lab=ca2}
C {devices/lab_pin.sym} 360 170 0 0 {name=l54 lab=ca3}
C {sg13g2_pr/rppd.sym} 360 240 0 0 {name=Rca4
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 210 0 0 {name=l55 lab=ca3}
C {devices/lab_pin.sym} 360 270 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=Rcb1
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l58 lab=cb1}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=Rcb2
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 10 0 0 {name=l59 lab=cb1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l60 lab=cb2}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=Rcb3
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 110 0 0 {name=l61 lab=cb2}
C {devices/lab_pin.sym} 0 170 0 0 {name=l62 lab=cb3}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=Rcb4
w=0.5e-6
l=18.98e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 210 0 0 {name=l63 lab=cb3}
C {devices/lab_pin.sym} 0 270 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=Rp
w=0.5e-6
l=21.2e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l65 lab=b}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l66 lab=p}
C {sg13g2_pr/npn13G2.sym} -360 440 0 0 {name=Q3
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} -340 410 0 1 {name=l67 lab=p}
C {devices/lab_pin.sym} -380 440 0 0 {name=l68 lab=p}
C {devices/lab_pin.sym} -340 470 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} -340 440 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -240 440 0 0 {name=Q4
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} -220 410 0 1 {name=l71 lab=p}
C {devices/lab_pin.sym} -260 440 0 0 {name=l72 lab=p}
C {devices/lab_pin.sym} -220 470 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -220 440 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -120 440 0 0 {name=Q5
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 410 0 1 {name=l75 lab=p}
C {devices/lab_pin.sym} -140 440 0 0 {name=l76 lab=p}
C {devices/lab_pin.sym} -100 470 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} -100 440 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q6
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l79 lab=p}
C {devices/lab_pin.sym} -20 440 0 0 {name=l80 lab=p}
C {devices/lab_pin.sym} 20 470 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 440 0 0 {name=Q7
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 140 410 0 1 {name=l83 lab=p}
C {devices/lab_pin.sym} 100 440 0 0 {name=l84 lab=p}
C {devices/lab_pin.sym} 140 470 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 140 440 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 440 0 0 {name=Q8
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 260 410 0 1 {name=l87 lab=p}
C {devices/lab_pin.sym} 220 440 0 0 {name=l88 lab=p}
C {devices/lab_pin.sym} 260 470 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 260 440 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=Q9
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 380 410 0 1 {name=l91 lab=p}
C {devices/lab_pin.sym} 340 440 0 0 {name=l92 lab=p}
C {devices/lab_pin.sym} 380 470 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 380 440 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 440 0 0 {name=Q10
model=npn13G2
Nx=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 410 0 1 {name=l95 lab=p}
C {devices/lab_pin.sym} 460 440 0 0 {name=l96 lab=p}
C {devices/lab_pin.sym} 500 470 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 500 440 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 -60 0 0 {name=R5
w=0.5e-6
l=18.0e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l99 lab=e2}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l100 lab=r5}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=R6
w=0.5e-6
l=18.0e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 10 0 0 {name=l101 lab=r5}
C {devices/lab_pin.sym} 720 70 0 0 {name=l102 lab=r6}
C {sg13g2_pr/rppd.sym} 720 140 0 0 {name=R7
w=0.5e-6
l=18.0e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 110 0 0 {name=l103 lab=r6}
C {devices/lab_pin.sym} 720 170 0 0 {name=l104 lab=r7}
C {sg13g2_pr/rppd.sym} 720 240 0 0 {name=R8
w=0.5e-6
l=18.0e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 210 0 0 {name=l105 lab=r7}
C {devices/lab_pin.sym} 720 270 0 0 {name=l106 lab=r8}
C {sg13g2_pr/rppd.sym} 720 340 0 0 {name=R9
w=0.5e-6
l=18.0e-6
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 310 0 0 {name=l107 lab=r8}
C {devices/lab_pin.sym} 720 370 0 0 {name=l108 lab=VSS}
T {PTAT branch: Q3 to Q10 at p} -360 370 0 0 0.3 0.3 {}
