* REMBAR power-down current with pd held high from the battery ramp on

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 dc {dvdd} pwl(0 0 10u {dvdd})
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

* Gear, as on the unit benches, against trapezoidal ringing. The knee string and the clamp
* output of the start-up reference float after the hand-over, held only by junction leakage,
* so every node gets 1 Tohm to ground, as in the ready-state benches.
.option method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(xdut.vreg) i(vbat_source) i(vdvdd_source) i(vpd_source)
tran 0.5u 300u 0 0.1u uic
let ready = v(ready)
let vreg = v(xdut.vreg)
let isupply = -i(vbat_source) - i(vdvdd_source) - i(vpd_source)
wrdata pd.dat ready vreg isupply
.endc

.end
