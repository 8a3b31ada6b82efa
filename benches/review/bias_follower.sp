Venstrip follower bias probe
* ============================================================================
* bias_follower.sp    Q1 current from the follower bias
* ============================================================================
* Run with ngspice -b bias_follower.sp and PDK=ihp-sg13g2 in a folder that holds
* the kit .spiceinit. run_review.sh runs it at every process corner.

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib   hbt_typ
.lib cornerRES.lib   res_typ

* ----------------------------------------------------------------------------
* Reference, follower and Q1
* ----------------------------------------------------------------------------
.subckt follower_bias vcc collector vss follower_width=2u reference_length=0.57u
xrref   vcc       ref  vss    rppd         w=2u               l={reference_length} b=0 m=1
xqref   ref       bias vss    vss          npn13G2            Nx=1
xhelper vcc       ref  bias   vss          sg13_lv_nmos       w={follower_width} l=0.13u ng=1 m=1
xrball  bias      base vss    rppd         w=0.5u             l=3.6u b=0 m=1
xq1     collector base vss    vss          npn13G2            Nx=6
.ends follower_bias

* ----------------------------------------------------------------------------
* Two follower widths on one supply
* ----------------------------------------------------------------------------
* Each R_ref is sized for Q1 near 4 mA at tt with its own follower width.
vcc     vcc              0    1.5
vnarrow collector_narrow 0    1.2
vwide   collector_wide   0    1.2
xnarrow vcc collector_narrow 0 follower_bias follower_width=2u  reference_length=0.57u
xwide   vcc collector_wide   0 follower_bias follower_width=10u reference_length=1.6u

.control
set num_threads=1
echo columns vcc_v temp_c ic_narrow_ma ic_wide_ma ref_narrow_v ref_wide_v

foreach supply 1.35 1.5 1.65
  alter vcc dc=$supply
  foreach temperature -40 27 85
    option temp=$temperature
    op
    let ic_narrow  = -i(vnarrow)*1e3
    let ic_wide    = -i(vwide)*1e3
    let ref_narrow = v(xnarrow.ref)
    let ref_wide   = v(xwide.ref)
    echo row $supply $temperature $&ic_narrow $&ic_wide $&ref_narrow $&ref_wide
  end
end
.endc

.end
