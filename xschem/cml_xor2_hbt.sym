v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A_b dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B_b dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=VBQ dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Y dir=out}
B 5 57.5 17.5 62.5 22.5 {name=Y_b dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {@symname} 45 65 0 0 0.2 0.2 {}
T {A} -35 -46 0 0 0.15 0.15 {}
T {A_b} -35 -26 0 0 0.15 0.15 {}
T {B} -35 -6 0 0 0.15 0.15 {}
T {B_b} -35 14 0 0 0.15 0.15 {}
T {VBQ} -35 34 0 0 0.15 0.15 {}
T {Y} 35 -26 0 1 0.15 0.15 {}
T {Y_b} 35 14 0 1 0.15 0.15 {}
T {VDD} -10 -56 0 0 0.15 0.15 {}
T {VSS} -10 44 0 0 0.15 0.15 {}
