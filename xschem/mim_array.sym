v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 -20 -30 -20 30 {}
L 4 20 -30 20 30 {}
L 4 -20 30 20 30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -10 -4 10 -4 {}
L 4 -10 4 10 4 {}
L 4 0 -30 0 -4 {}
L 4 0 4 0 30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VCC dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {VCC} 5 -48 0 0 0.2 0.2 {}
T {VSS} 5 36 0 0 0.2 0.2 {}
T {@symname} 25 -10 0 0 0.2 0.2 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
