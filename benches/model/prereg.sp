* REMBAR model fit: the pre-regulator alone after the hand-over, rail against battery

.param battery=3.3 vref_level=1.2 rail_load=450k

* From the corner's battery up to 3.6 V, then slowly down to 1.6 V
vbattery vbat 0 dc {battery} pwl(0 {battery} 10u {battery} 40u 3.6 60u 3.6 560u 1.6)
vpd pd_hv 0 0
vstart start_hv 0 0
vreference vref 0 dc {vref_level}
vdivider vdiv 0 dc {vref_level}
xbias vbat 0 pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels rembar_bias
vsink_core ib_core 0 0
vsink_ready ib_ready 0 0
vsink_startref ib_startref 0 0
vsink_levels ib_levels 0 0

xpre vbat 0 vdiv vref start_hv pd_hv ib_prereg vreg vreg pass_gate drive_bound rembar_prereg
cw_bound drive_bound 0 5f
rrail vreg 0 {rail_load}
crail vreg 0 10p

* Source stepping and a shunt on every node, against the xhigh_po divider's false operating points
* (doc/failures/prereg-xhigh-false-op.md). A dc sweep of the battery still fell into them or
* into the off state, so the battery moves in a slow transient from the operating point.
.option rshunt=1e11 gminsteps=0

.control
set wr_singlescale
set wr_vecnames
save v(vreg) v(vbat)
tran 0.5u 560u
wrdata prereg.dat v(vreg) v(vbat)
.endc

.end
