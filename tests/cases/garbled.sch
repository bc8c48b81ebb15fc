# ----------------------------------------------------------------------
# garbled.sch -- inv_hv schematic with its records scrambled
# ----------------------------------------------------------------------
xschem version=3.4.6 v file_version=1.2
lab=Y N 20 -30 20 30
-20 60 lab=A -20 -60 N
sg13g2_pr/sg13_hv_pmos.sym 0 -60 C 0 0 name=M2 l=0.5u w=4.0u ng=2
model=sg13_hv_nmos 0 60 spiceprefix=X C sg13g2_pr/sg13_hv_nmos.sym
devices/ipin.sym name=p1 -100 0 lab=A C
devices/opin.sym 120 0 0 0 name=p2 lab=Y
iopin VDD VSS -120 120 p3 p4
