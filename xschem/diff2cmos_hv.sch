v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diff2cmos_hv -- current-mode to CMOS converter} -420 -440 0 0 0.4 0.4 {}
T {input pair, pMOS triode loads} -40 -300 0 0 0.3 0.3 {}
T {tail} 80 100 0 0 0.3 0.3 {}
T {clamps} -40 260 0 0 0.3 0.3 {}
T {pull-up and mirrored pull-down} 480 -300 0 0 0.3 0.3 {}
T {output inverter} 960 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.6u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2
l=0.6u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 180 0 0 {name=M5
l=0.62u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3
l=0.5u
w=1.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=M4
l=0.5u
w=1.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -200 0 0 {name=M6
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -200 0 0 {name=M7
l=0.5u
w=4.95u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=M8
l=0.6u
w=0.95u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M9
l=0.6u
w=0.95u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M11
l=0.5u
w=2.8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M10
l=0.6u
w=1.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M12
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 360 0 0 {name=M13
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=A_b}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=d2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 140 150 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 100 180 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 140 210 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 140 180 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l15 lab=d1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 260 -170 0 1 {name=l19 lab=d2}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l23 lab=o}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l26 lab=d2}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 740 0 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 780 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l33 lab=o}
C {devices/lab_pin.sym} 500 0 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 540 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 lab=o}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l39 lab=Y}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=o}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 360 0 0 {name=l46 lab=A}
C {devices/lab_pin.sym} 20 390 0 1 {name=l47 lab=d1}
C {devices/lab_pin.sym} 20 360 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 260 330 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 360 0 0 {name=l50 lab=A_b}
C {devices/lab_pin.sym} 260 390 0 1 {name=l51 lab=d2}
C {devices/lab_pin.sym} 260 360 0 1 {name=l52 lab=VSS}
