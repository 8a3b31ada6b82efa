Venstrip mirror bias currents, powered down
* ============================================================================
* off.sp    RF collector and supply current with PD high
* ============================================================================

* ----------------------------------------------------------------------------
* Bias core and HBT pair
* ----------------------------------------------------------------------------
* PD is driven to the supply, and the RF collector and R_ref sit at the
* supply, above VDEC, for the highest Vce and reference drive when the stage
* is off.
vcc        vcc       0         {vdd}
vpd        pd        0         {vdd}
vreference ref       ref_diode 0
vcollector vcc       collector 0
xbias      vcc       pd        ref       base      0         mirror
xpair      collector base      0         ref_diode ref_diode 0         hbt_pair

.control
set num_threads=1
op
let ic_off_ua  = i(vcollector) * 1e6
let icc_off_ma = -i(vcc) * 1000
let vbase_off_v = v(base)
print ic_off_ua icc_off_ma vbase_off_v
.endc

.end
