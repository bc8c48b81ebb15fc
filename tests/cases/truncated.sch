# ----------------------------------------------------------------------
# truncated.sch -- inv_hv schematic cut off inside a record
# ----------------------------------------------------------------------
v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 30 {lab=Y}
N -20 -60 -20 60 {lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2
l=0.5u
w=4.0u
