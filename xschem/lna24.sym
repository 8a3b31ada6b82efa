v {xschem version=3.4.7 file_version=1.2
* lna24.sym    symbol of the 24 GHz LNA
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RFIN dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=RFOUT dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=PD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {RFIN} -75 -36 0 0 0.15 0.15 {}
T {RFOUT} 75 -36 0 1 0.15 0.15 {}
T {VCC} 5 -56 0 0 0.15 0.15 {}
T {PD} -75 24 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -25 -6 0 0 0.25 0.25 {}
T {@name} -80 -75 0 0 0.2 0.2 {}
