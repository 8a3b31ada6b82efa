* a netlist that takes its pair from another file
.include pair.spice
.subckt lna24 RFIN VCC GND
XQ1 VDEC BASE GND GND pair
.ends lna24
