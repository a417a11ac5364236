* REMBAR start-up from a 10 ms battery ramp with dvdd present

.include ../netlist/rembar.spice

.param cload=10p iload=0

vbat_source battery 0 pwl(0 0 10m {vdd})
rbattery battery vbat 10
vdvdd_source logic 0 pwl(0 0 10u {dvdd})
rlogic logic dvdd 100
vpd_source pd_drive 0 0
rpd pd_drive pd 1k

rload vref 0 {1.2 / max(iload, 1e-12)}
cvref vref 0 {cload}
cready ready 0 20f

xdut vbat dvdd 0 pd ready vref rembar

* Gear, as on the unit benches, against trapezoidal ringing. The knee string and the clamp
* output of the start-up reference float after the hand-over, held only by junction leakage,
* so every node gets 1 Tohm to ground, as in the ready-state benches.
.option method=gear rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg) v(battery)
* Steps of at most 0.1 us, as on every start-up of the whole IP
tran 2u 10.4m 0 0.1u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let battery = v(battery)
wrdata ramps-10m.dat vref ready vreg battery
.endc

.end
