* REMBAR start-up from a 10 us battery ramp with zero initial conditions

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

* Gear, as on the unit benches, against trapezoidal ringing. The knee string and the clamp
* output of the start-up reference float after the hand-over, held only by junction leakage,
* so every node gets 1 Tohm to ground, as in the ready-state benches.
.option method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg) v(xdut.xopen.xstart.divider_top) v(xdut.xopen.xstart.divider_tap) v(xdut.xopen.start_hv) v(vbat) i(vbat_source) i(vdvdd_source)
* Steps of at most 0.1 us, as in every start-up of the whole IP: longer steps across the kick's
* release and the hand-over let the solver land in false states of the kit's xhigh_po strings.
tran 0.5u 800u 0 0.1u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let divider = v(xdut.xopen.xstart.divider_top) - v(xdut.xopen.xstart.divider_tap)
let isupply = -i(vbat_source) - i(vdvdd_source)
let handover = v(xdut.xopen.start_hv) / (v(vbat) + 0.1)
wrdata startup.dat vref ready vreg divider isupply handover
wrdata startup_battery.dat v(vbat)
.endc

.end
