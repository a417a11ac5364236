* REMBAR with both loops brought out at their break pairs

.subckt rembar_open vbat dvdd vss pd ready vref vref_drive vreg vreg_drive

xbias   vbat vss pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels rembar_bias
xstart  vbat vss start_hv pd_hv ib_startref vdiv rembar_startref
xpre    vbat vss vdiv vref start_hv pd_hv ib_prereg vreg_drive vreg pass_gate drive_bound rembar_prereg
xcore   vreg vss ib_core kick vref_drive vref rembar_core
xsoft   vbat vss start_hv vref discharge vdiv rembar_softstart
xready  vreg vss vbat vref ib_ready pd_hv drive_bound kick handover ready_lv discharge rembar_ready
xlevels vbat vreg dvdd vss pd handover ready_lv ib_levels pd_hv start_hv ready rembar_levels

* Estimated wire loads
* Supplies and the two loop nets run across the whole block, so they get the
* long-route figure; local control and bias nets get the short one.
cw_vbat       vbat       vss 50f
cw_dvdd       dvdd       vss 10f
cw_pd         pd         vss 5f
cw_ready      ready      vss 5f
cw_vref       vref       vss 20f
cw_vref_drive vref_drive vss 5f
cw_vreg       vreg       vss 30f
cw_vreg_drive vreg_drive vss 10f
cw_pd_hv      pd_hv      vss 15f
cw_start_hv   start_hv   vss 10f
cw_vdiv       vdiv       vss 5f
cw_pass_gate  pass_gate  vss 5f
cw_drive_bound drive_bound vss 5f
cw_ib_prereg  ib_prereg  vss 5f
cw_ib_core    ib_core    vss 10f
cw_ib_ready   ib_ready   vss 5f
cw_ib_start   ib_startref vss 5f
cw_ib_levels  ib_levels  vss 5f
cw_kick       kick       vss 5f
cw_ready_lv   ready_lv   vss 5f
cw_handover   handover   vss 5f
cw_discharge  discharge  vss 5f

.ends rembar_open
