* REMBAR ready-state Vref of one mismatch sample

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

* The knee string and the clamp output of the start-up reference float after the hand-over,
* held only by junction leakage, so every node gets 1 Tohm to ground, as on the startup bench.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg)
* Steps of at most 0.1 us: a 0.25 us step across the kick's release left one sample's start-up
* divider in a false state of the kit's xhigh_po strings.
tran 0.1u 350u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
wrdata mismatch.dat vref ready vreg
.endc

.end
