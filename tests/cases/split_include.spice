* a netlist that takes its pair from another file
.include pair.spice
.subckt lna24 RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
.ends lna24
