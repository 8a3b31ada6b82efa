Venstrip mirror bias currents, enabled
* ============================================================================
* bias.sp    reference and RF collector current with PD low
* ============================================================================

* ----------------------------------------------------------------------------
* Bias core and HBT pair
* ----------------------------------------------------------------------------
* The RF collector is held at 1.2 V, inside the Vce range that R_feed sets in
* the LNA, because the collector network is not part of this bench.
vcc        vcc       0         {vdd}
vpd        pd        0         0
vreference ref       ref_diode 0
vcollector collector 0         1.2
xbias      vcc       pd        ref       base      0         mirror
xpair      collector base      0         ref_diode ref_diode 0         hbt_pair

.control
set num_threads=1
op
let iref_ma = i(vreference) * 1000
let ic_ma   = -i(vcollector) * 1000
let icc_ma  = -i(vcc) * 1000
let vref_v  = v(ref)
print iref_ma ic_ma icc_ma vref_v
.endc

.end
