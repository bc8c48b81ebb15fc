v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_hv -- static thick-oxide inverter} -160 -240 0 0 0.4 0.4 {}
N 20 -30 20 30 {lab=Y}
N -20 -60 -20 60 {lab=A}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 -60 60 -60 {lab=VDD}
N 20 60 60 60 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2
l=0.5u
w=4.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M1
l=0.6u
w=2.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 120 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -100 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 120 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 60 60 0 1 {name=l6 lab=VSS}
