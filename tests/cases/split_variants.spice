* Variants of the small Q1 netlist against the line map of split.toml, one
* subcircuit each, chosen as the top

.subckt pair C B E GND
XQ1A C B E GND npn13G2 Nx=3
XQ1B C B E GND npn13G2 Nx=3
.ends pair

* a second capacitor on BASE, which has no others node
.subckt stray RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XC_base BASE GND cap_cmim w=10e-6 l=10e-6
XR_feed VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
.ends stray

* no feed resistor for the VDEC node's place
.subckt no_feed RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XC_dec VDEC GND cap_cmim w=75e-6 l=75e-6
.ends no_feed

* two feed resistors in parallel for a place of count 1
.subckt twin_feed RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
XR_twin VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
.ends twin_feed

* the collectors on VCC, so VDEC is not in the netlist
.subckt no_vdec RFIN VCC GND
XQ1 VCC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
.ends no_vdec

* a resistor of a kit that is not installed
.subckt nokit RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND nokit_rppd w=10e-6 l=2e-6
.ends nokit

* rppd without its body node
.subckt short_pins RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC rppd w=10e-6 l=2e-6 b=0
.ends short_pins

* the pair given three of its four ports
.subckt short_instance RFIN VCC GND
XQ1 VDEC BASE GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
.ends short_instance

* an extracted bleed resistor on VDEC
.subckt plain_on_line RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
R_bleed VDEC GND 10k
.ends plain_on_line

* an extracted coupling capacitance off the line nets
.subckt plain_off_line RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
C_par RFIN VCC 2f
.ends plain_off_line

* a net that holds the name of the col node's net after the split
.subckt clash RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC GND rppd w=10e-6 l=2e-6 b=0
XR_tap VCC LN_COL GND rppd w=10e-6 l=2e-6 b=0
.ends clash

* gnd beside GND, one net to ngspice
.subckt case RFIN VCC GND
XQ1 VDEC BASE GND GND pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC gnd rppd w=10e-6 l=2e-6 b=0
.ends case
