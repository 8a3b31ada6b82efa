Venstrip hbt_pair collector current ratio
* ============================================================================
* ratio.sp    RF over reference collector current, shared base
* ============================================================================

* ----------------------------------------------------------------------------
* Reference diode and RF collector
* ----------------------------------------------------------------------------
* The reference's collector current is read through vreference, after both
* base currents have left the 0.75 mA feed. Q1's emitter is grounded here,
* without the LNA's degeneration line.
ireference 0         base      0.75m
vreference base      collector_ref 0
vcollector collector 0         1.1
xdut       collector base      0         collector_ref base      0         hbt_pair

.control
set num_threads=1
op
let ic_rf_ma    = -i(vcollector) * 1000
let ic_ref_ma   = i(vreference) * 1000
let ratio       = ic_rf_ma / ic_ref_ma
let vbe_mv      = v(base) * 1000
print ic_rf_ma ic_ref_ma ratio vbe_mv
.endc

.end
