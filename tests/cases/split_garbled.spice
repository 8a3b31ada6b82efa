* a netlist cut short inside its top subcircuit
.subckt lna24 RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
