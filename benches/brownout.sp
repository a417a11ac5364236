* REMBAR brown-outs after ready: the battery falls to 1.6 V for 20 us and for 1 ms

.include ../netlist/rembar.spice

.param cload=10p iload=0 low=1.6

* 1 us edges; the first dip starts at 250 us, the second at 550 us
vbat_source battery 0 pwl(0 0 10u {vdd} 250u {vdd} 251u {low} 271u {low} 272u {vdd}
+ 550u {vdd} 551u {low} 1551u {low} 1552u {vdd})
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
tran 1u 1850u 0 0.1u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let battery = v(battery)
wrdata brownout.dat vref ready vreg battery
.endc

.end
