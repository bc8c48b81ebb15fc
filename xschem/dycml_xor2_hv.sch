v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dycml_xor2_hv -- DyCML XOR2, EDS pull-down, MOS C1} -420 -640 0 0 0.4 0.4 {}
T {precharge} -60 -560 0 0 0.3 0.3 {}
T {latch} 330 -560 0 0 0.3 0.3 {}
T {precharge} 680 -560 0 0 0.3 0.3 {}
T {upper quad} -220 -250 0 0 0.3 0.3 {}
T {lower pair} 60 -70 0 0 0.3 0.3 {}
T {foot} 200 50 0 0 0.3 0.3 {}
T {C1 and discharge} 100 170 0 0 0.3 0.3 {}
T {clock inverter} 880 -240 0 0 0.3 0.3 {}
N 20 -500 260 -500 {lab=VDD}
N 260 -500 500 -500 {lab=VDD}
N 500 -500 740 -500 {lab=VDD}
N 20 -500 20 -470 {lab=VDD}
N 260 -500 260 -470 {lab=VDD}
N 500 -500 500 -470 {lab=VDD}
N 740 -500 740 -470 {lab=VDD}
N 20 -440 60 -440 {lab=VDD}
N 260 -440 300 -440 {lab=VDD}
N 500 -440 540 -440 {lab=VDD}
N 740 -440 780 -440 {lab=VDD}
N 20 -410 20 -380 {lab=Y}
N 260 -410 260 -380 {lab=Y}
N 20 -380 260 -380 {lab=Y}
N 260 -380 320 -380 {lab=Y}
N 20 -380 20 -270 {lab=Y}
N 260 -380 260 -270 {lab=Y}
N 500 -410 500 -380 {lab=Y_b}
N 740 -410 740 -380 {lab=Y_b}
N 500 -380 740 -380 {lab=Y_b}
N 440 -380 500 -380 {lab=Y_b}
N 500 -380 500 -270 {lab=Y_b}
N 740 -380 740 -270 {lab=Y_b}
N 20 -240 60 -240 {lab=VSS}
N 260 -240 300 -240 {lab=VSS}
N 500 -240 540 -240 {lab=VSS}
N 740 -240 780 -240 {lab=VSS}
N 20 -210 20 -180 {lab=n1}
N 260 -210 260 -180 {lab=n2}
N 500 -210 500 -180 {lab=n1}
N 740 -210 740 -180 {lab=n2}
N 260 -120 260 -90 {lab=n1}
N 500 -120 500 -90 {lab=n2}
N 260 -60 300 -60 {lab=VSS}
N 500 -60 540 -60 {lab=VSS}
N 260 -30 260 0 {lab=tail}
N 500 -30 500 0 {lab=tail}
N 260 0 380 0 {lab=tail}
N 380 0 500 0 {lab=tail}
N 380 0 380 30 {lab=tail}
N 380 60 420 60 {lab=VSS}
N 380 90 380 120 {lab=vgnd}
N 380 120 380 150 {lab=vgnd}
N 380 120 500 120 {lab=vgnd}
N 380 180 420 180 {lab=VSS}
N 380 210 380 240 {lab=VSS}
N 540 60 540 90 {lab=VSS}
N 540 150 540 180 {lab=VSS}
N 540 120 580 120 {lab=VSS}
N 980 -180 980 -150 {lab=VDD}
N 980 -120 1020 -120 {lab=VDD}
N 980 -90 980 -60 {lab=clk_b}
N 980 -60 980 -30 {lab=clk_b}
N 980 -60 1020 -60 {lab=clk_b}
N 940 -120 940 -60 {lab=CLK}
N 940 -60 940 0 {lab=CLK}
N 900 -60 940 -60 {lab=CLK}
N 980 30 980 60 {lab=VSS}
N 980 0 1020 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=M1
l=0.5u
w=4.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -440 0 0 {name=M2
l=0.5u
w=4.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -440 0 0 {name=M3
l=0.5u
w=3.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -440 0 0 {name=M4
l=0.5u
w=3.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M5
l=0.6u
w=8.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -240 0 0 {name=M6
l=0.6u
w=8.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -240 0 0 {name=M7
l=0.6u
w=8.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -240 0 0 {name=M8
l=0.6u
w=8.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -60 0 0 {name=M9
l=0.6u
w=8.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -60 0 0 {name=M10
l=0.6u
w=8.0u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 60 0 0 {name=M11
l=0.6u
w=4.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 180 0 0 {name=M12
l=0.6u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 0 {name=M13
l=2.0u
w=3.5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M14
l=0.6u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -120 0 0 {name=M15
l=0.5u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=A_b}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=B_b}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -240 0 0 {name=p6 lab=Y}
C {devices/opin.sym} -400 -200 0 0 {name=p7 lab=Y_b}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 780 -440 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l7 lab=Y_b}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l8 lab=Y}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l11 lab=Y_b}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l12 lab=A}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l13 lab=A_b}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l14 lab=A_b}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} 60 -240 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l20 lab=n1}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l22 lab=n1}
C {devices/lab_pin.sym} 740 -180 0 1 {name=l23 lab=n2}
C {devices/lab_pin.sym} 260 -120 0 1 {name=l24 lab=n1}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l27 lab=B_b}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 340 60 0 0 {name=l31 lab=CLK}
C {devices/lab_pin.sym} 420 60 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 380 120 0 0 {name=l33 lab=vgnd}
C {devices/lab_pin.sym} 340 180 0 0 {name=l34 lab=clk_b}
C {devices/lab_pin.sym} 420 180 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 380 240 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 540 60 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 540 180 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 120 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 980 -180 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l42 lab=clk_b}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 980 60 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l45 lab=VSS}
