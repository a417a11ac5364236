* REMBAR rail on the start-up reference while the battery moves from 2.1 to 3.6 V

.param cload=10p iload=1u

* Start-up at the corner's battery, then down to 2.1 V and a slow sweep to
* 3.6 V, read from 300 us on
vbat_sweep sweep_battery 0 pwl(0 0 10u {vdd} 200u {vdd} 250u 2.1 300u 2.1 850u 3.6 1000u 3.6)
rsweep sweep_battery vbat_start 10
vwindow window 0 pwl(0 0 300u 0 301u 1)
rwindow window 0 1meg

* Held on the divider: start_hv pulled to the battery, pd_hv to ground
rstart vbat_start start_hv 10k
rpd pd_hv 0 10k

xbias vbat_start 0 pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels rembar_bias
xstart vbat_start 0 start_hv pd_hv ib_startref vdiv rembar_startref
xpre vbat_start 0 vdiv vref start_hv pd_hv ib_prereg vreg vreg pass_gate drive_bound rembar_prereg
xcore vreg 0 ib_core kick vref vref rembar_core
xsoft vbat_start 0 start_hv vref discharge vdiv rembar_softstart
xready vreg 0 vbat_start vref ib_ready pd_hv drive_bound kick handover ready_lv discharge rembar_ready

rload vref 0 {1.2 / max(iload, 1e-12)}
cvref vref 0 {cload}

* The level shifters' inputs that the missing rembar_levels would present
xlevels_bias ib_levels ib_levels 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
cready_lv ready_lv 0 5f
chandover handover 0 5f

* Gear, as on the unit benches, against trapezoidal ringing. The knee string and the clamp
* output of the start-up reference float after the hand-over, held only by junction leakage,
* so every node gets 1 Tohm to ground, as in the ready-state benches.
.option method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vreg) v(window)
tran 0.5u 1000u 0 0.1u uic
let vreg = v(vreg)
let sweep = v(window)
wrdata startrail.dat vreg sweep
.endc

.end
