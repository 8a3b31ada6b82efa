Venstrip mirror bias currents, enabled
* ============================================================================
* bias.sp    reference and RF collector current with PD low
* ============================================================================

* ----------------------------------------------------------------------------
* Bias core and HBT pair behind R_feed
* ----------------------------------------------------------------------------
* R_ref and the RF collector both hang on VDEC behind R_feed (the kit's rppd
* at R_feed's size), as in the LNA, so the drop of Q1's own current sets the
* reference. The collector network's own resistance is left out.
vcc        vcc       0         {vdd}
xfeed      vcc       vdec      0         rppd w=10e-6 l=2.1e-6 m=1 b=0
vpd        pd        0         0
vreference ref       ref_diode 0
vcollector vdec      collector 0
xbias      vdec      pd        ref       base      0         mirror
xpair      collector base      0         ref_diode ref_diode 0         hbt_pair

.control
set num_threads=1
op
let iref_ma = i(vreference) * 1000
let ic_ma   = i(vcollector) * 1000
let icc_ma  = -i(vcc) * 1000
let vref_v  = v(ref)
let vce_v   = v(vdec)
print iref_ma ic_ma icc_ma vref_v vce_v
.endc

.end
