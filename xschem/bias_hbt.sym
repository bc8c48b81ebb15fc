v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VBN dir=out}
B 5 57.5 17.5 62.5 22.5 {name=VBQ dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
T {VBN} 35 -26 0 1 0.15 0.15 {}
T {VBQ} 35 14 0 1 0.15 0.15 {}
T {VDD} -10 -36 0 0 0.15 0.15 {}
T {VSS} -10 24 0 0 0.15 0.15 {}
