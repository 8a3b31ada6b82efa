* Q1 as LVS sees it, its emitters on GND through a shorted line
.subckt pair C B E GND
XQ1A C B E GND npn13G2 Nx=3
XQ1B C B E GND
+ npn13G2 Nx=3   $ second half
.ends pair

.subckt lna24 RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND rppd w = 10e-6 l = 2e-6 b=0
* decoupling
XC_dec VDEC GND cap_cmim w=75e-6 l=75e-6
.ends lna24
