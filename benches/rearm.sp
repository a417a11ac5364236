* REMBAR re-arm: vref pulled down through 10 kohm for 10 us after ready, battery in range

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

* Pull-down on the pin from 300 us to 310 us, through a kit switch and 10 kohm
vpull pull 0 pwl(0 0 300u 0 300.1u 3.3 310u 3.3 310.1u 0)
rpull vref pulled 10k
xmpull pulled pull 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Gear, as on the unit benches, against trapezoidal ringing. The knee string and the clamp
* output of the start-up reference float after the hand-over, held only by junction leakage,
* so every node gets 1 Tohm to ground, as in the ready-state benches.
.option method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg) v(xdut.xopen.vdiv) v(xdut.xopen.start_hv) v(vbat) v(pull)
tran 0.5u 650u 0 0.1u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let vdiv = v(xdut.xopen.vdiv)
let start = v(xdut.xopen.start_hv) / (v(vbat) + 0.1)
let pull = v(pull)
wrdata rearm.dat vref ready vreg vdiv start pull
.endc

.end
