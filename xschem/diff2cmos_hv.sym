v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 20 0 {}
L 4 -20 30 20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=A_b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@symname} 25 15 0 0 0.2 0.2 {}
T {A} -35 -22 0 0 0.15 0.15 {}
T {A_b} -35 12 0 0 0.15 0.15 {}
T {Y} 30 -12 0 0 0.15 0.15 {}
T {VDD} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 30 0 0 0.15 0.15 {}
