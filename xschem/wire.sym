v {xschem version=3.4.7 file_version=1.2
* wire.sym    series R-L between two nodes of a signal net, a short to LVS
}
G {}
K {type=primitive
format="x@name @pinlist @ladder"
template="name=W1 ladder=lp_w1 inductance=20p resistance=30m lvs_ignore=short"
}
V {}
S {}
E {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 0 -30 10 -20 {}
L 4 10 -20 -10 -10 {}
L 4 -10 -10 10 0 {}
L 4 10 0 -10 10 {}
L 4 -10 10 10 20 {}
L 4 10 20 0 30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=a dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=b dir=inout}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {@inductance, @resistance} 20 -20 0 0 0.15 0.15 {}
T {a} 5 -56 0 0 0.15 0.15 {}
T {b} 5 44 0 0 0.15 0.15 {}
