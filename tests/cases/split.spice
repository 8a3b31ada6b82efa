* Q1 as LVS sees it, its emitters on VSS through a shorted line
.subckt pair C B E VSS
XQ1A C B E VSS npn13G2 Nx=3
XQ1B C B E VSS
+ npn13G2 Nx=3   $ second half
.ends pair

.subckt lna24 RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w = 10e-6 l = 2e-6 b=0
* decoupling
XC_dec VDEC VSS cap_cmim w=75e-6 l=75e-6
.ends lna24
