* REMBAR restart: pd pulsed after ready, then a short pulse just before ready

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0
.param pd_start=400u pd_width=20u

vpd_source pd_drive 0 pwl(0 0 {pd_start} 0 {pd_start + 100n} {dvdd} {pd_start + pd_width} {dvdd} {pd_start + pd_width + 100n} 0)
rpd pd_drive pd 1k

xdut vbat dvdd 0 pd ready vref rembar

* Gear, as on the unit benches, against trapezoidal ringing. The knee string and the clamp
* output of the start-up reference float after the hand-over, held only by junction leakage,
* so every node gets 1 Tohm to ground, as in the ready-state benches.
.option method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg)

* pd for 20 us long after ready
tran 0.5u 650u 0 0.1u uic
meas tran first_ready when v(ready)=0.8 rise=1
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let release = 0 * time + 420.05e-6
wrdata restart_late.dat vref ready vreg release

* pd for 2 us, 10 us before the first ready, with the start-up filter charged
let early = first_ready - 10e-6
let stop = early + 400e-6
let released = early + 2.05e-6
set early_start = $&early
set early_stop = $&stop
set early_release = $&released
alterparam pd_start = $early_start
alterparam pd_width = 2u
reset
tran 0.5u $early_stop 0 0.1u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let release = 0 * time + $early_release
wrdata restart_early.dat vref ready vreg release
.endc

.end
