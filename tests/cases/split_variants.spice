* Variants of the small Q1 netlist against the line map of split.toml, one
* subcircuit each, chosen as the top

.subckt pair C B E VSS
XQ1A C B E VSS npn13G2 Nx=3
XQ1B C B E VSS npn13G2 Nx=3
.ends pair

* a second capacitor on BASE, which has no others node
.subckt stray RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XC_base BASE VSS cap_cmim w=10e-6 l=10e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
.ends stray

* no feed resistor for the VDEC node's place
.subckt no_feed RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XC_dec VDEC VSS cap_cmim w=75e-6 l=75e-6
.ends no_feed

* two feed resistors in parallel for a place of count 1
.subckt twin_feed RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
XR_twin VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
.ends twin_feed

* the collectors on VCC, so VDEC is not in the netlist
.subckt no_vdec RFIN VCC VSS
XQ1 VCC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
.ends no_vdec

* a resistor of a kit that is not installed
.subckt nokit RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS nokit_rppd w=10e-6 l=2e-6
.ends nokit

* rppd without its body node
.subckt short_pins RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC rppd w=10e-6 l=2e-6 b=0
.ends short_pins

* the pair given three of its four ports
.subckt short_instance RFIN VCC VSS
XQ1 VDEC BASE VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
.ends short_instance

* an extracted bleed resistor on VDEC
.subckt plain_on_line RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
R_bleed VDEC VSS 10k
.ends plain_on_line

* an extracted coupling capacitance off the line nets
.subckt plain_off_line RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
C_par RFIN VCC 2f
.ends plain_off_line

* a net that holds the name of the col node's net after the split
.subckt clash RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
XR_tap VCC LN_COL VSS rppd w=10e-6 l=2e-6 b=0
.ends clash

* vss beside VSS, one net to ngspice
.subckt case RFIN VCC VSS
XQ1 VDEC BASE VSS VSS pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC vss rppd w=10e-6 l=2e-6 b=0
.ends case

* a cell whose ground port ngspice takes for the global ground
.subckt global_pair C B E gnd
XQ1A C B E gnd npn13G2 Nx=3
XQ1B C B E gnd npn13G2 Nx=3
.ends global_pair

.subckt global RFIN VCC VSS
XQ1 VDEC BASE VSS VSS global_pair
XC_in RFIN BASE cap_cmim w=30e-6 l=30e-6
XR_feed VCC VDEC VSS rppd w=10e-6 l=2e-6 b=0
.ends global
