Venstrip diode bias probe
* ============================================================================
* bias_diode.sp    Q1 current and Vce from the diode bias
* ============================================================================
* Run with ngspice -b bias_diode.sp and PDK=ihp-sg13g2 in a folder that holds
* the kit .spiceinit. run_review.sh runs it at every process corner.

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ

* ----------------------------------------------------------------------------
* Reference and Q1
* ----------------------------------------------------------------------------
* R_feed is sized for Vce = 1.40 V at fast_cold (ff, bcs, 1.65 V, -40 degC).
vcc        vcc       0         1.5
xrref      vcc       ref       0       rppd      w=1u    l=3u     b=0 m=1
vreference ref       qref_c    0
xqref      qref_c    ref       0       0         npn13G2 Nx=1
xrball     ref       ballast   0       rppd      w=0.5u  l=3.6u   b=0 m=1
vbase      ballast   base      0
xrfeed     vcc       feed      0       rppd      w=10u   l=1.455u b=0 m=1
vcollector feed      collector 0
xq1        collector base      0       0         npn13G2 Nx=6

.control
set num_threads=1
echo columns vcc_v temp_c ic_ma vce_v ib_ua iref_ma

foreach supply 1.35 1.5 1.65
  alter vcc dc=$supply
  foreach temperature -40 27 85
    option temp=$temperature
    op
    let ic   = i(vcollector)*1e3
    let vce  = v(collector)
    let ib   = i(vbase)*1e6
    let iref = i(vreference)*1e3
    echo row $supply $temperature $&ic $&vce $&ib $&iref
  end
end
.endc

.end
