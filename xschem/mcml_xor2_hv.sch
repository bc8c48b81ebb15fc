v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mcml_xor2_hv -- MCML XOR2, two levels, pMOS triode loads} -420 -640 0 0 0.4 0.4 {}
T {loads} 40 -540 0 0 0.3 0.3 {}
T {upper quad} 40 -330 0 0 0.3 0.3 {}
T {lower pair} 200 -150 0 0 0.3 0.3 {}
T {tail} 400 40 0 0 0.3 0.3 {}
T {level shift: followers and sinks} 920 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=M1
l=0.5u
w=1.4u
ng=1
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -440 0 0 {name=M2
l=0.5u
w=1.4u
ng=1
model=sg13_hv_pmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M3
l=0.6u
w=10.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -240 0 0 {name=M4
l=0.6u
w=10.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -240 0 0 {name=M5
l=0.6u
w=10.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -240 0 0 {name=M6
l=0.6u
w=10.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -60 0 0 {name=M7
l=0.6u
w=10.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=M8
l=0.6u
w=10.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 120 0 0 {name=M9
l=1.0u
w=24.0u
ng=12
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -240 0 0 {name=M10
l=0.6u
w=2.0u
ng=1
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -240 0 0 {name=M11
l=0.6u
w=2.0u
ng=1
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -60 0 0 {name=M12
l=1.0u
w=8.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -60 0 0 {name=M13
l=1.0u
w=8.0u
ng=4
model=sg13_hv_nmos
m=1
spiceprefix=X
}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=A_b}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=B_b}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 -240 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -400 -200 0 0 {name=p7 lab=Y_b}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 260 -410 0 1 {name=l7 lab=Y_b}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l13 lab=Y_b}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l14 lab=A_b}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l17 lab=Y_b}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l22 lab=A_b}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l23 lab=n2}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 140 -90 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l26 lab=bs}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l30 lab=bs_b}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 380 90 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 340 120 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 380 150 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 380 120 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l39 lab=bs}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l42 lab=B_b}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l43 lab=bs_b}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l45 lab=bs}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l49 lab=bs_b}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l52 lab=VSS}
