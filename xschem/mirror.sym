v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -40 50 40 50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 40 30 60 30 {}
L 4 0 50 0 70 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VCC dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=PD dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=REF dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=BASE dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VCC} -36 -36 0 0 0.2 0.2 {}
T {PD} -36 24 0 0 0.2 0.2 {}
T {REF} 10 -36 0 0 0.2 0.2 {}
T {BASE} 4 24 0 0 0.2 0.2 {}
T {VSS} -10 36 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
