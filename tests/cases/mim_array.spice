* mim_array as drawn, hand-written for the decoupling bench test
.subckt mim_array VCC VSS
XC1 VCC damp1 cap_cmim w=75e-6 l=75e-6
XC2 VCC damp2 cap_cmim w=75e-6 l=75e-6
XC3 VCC damp3 cap_cmim w=75e-6 l=75e-6
XR1 damp1 VSS VSS rppd w=8e-6 l=0.5e-6 b=0
XR2 damp2 VSS VSS rppd w=8e-6 l=0.5e-6 b=0
XR3 damp3 VSS VSS rppd w=8e-6 l=0.5e-6 b=0
XC4 VCC VSS cap_cmim w=75e-6 l=75e-6
XC5 VCC VSS cap_cmim w=75e-6 l=75e-6
XC6 VCC VSS cap_cmim w=75e-6 l=75e-6
.ends mim_array
