v {xschem version=3.4.8RC file_version=1.3
* hbt_pair.sym    symbol of the npn13G2 RF device and bias reference
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 -30 60 -30 80 {}
L 4 30 60 30 80 {}
B 5 77.5 -32.5 82.5 -27.5 {name=C_RF dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=B_RF dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=E_RF dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=C_REF dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=B_REF dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
T {B_RF} -55 -36 0 0 0.15 0.15 {}
T {C_RF} 55 -36 0 1 0.15 0.15 {}
T {B_REF} -55 24 0 0 0.15 0.15 {}
T {C_REF} 55 24 0 1 0.15 0.15 {}
T {E_RF} -25 45 0 0 0.15 0.15 {}
T {VSS} 35 45 0 0 0.15 0.15 {}
