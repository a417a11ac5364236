* REMBAR Vref against temperature in the ready state

.include ../netlist/rembar.spice

.param cload=10p iload=0 settled=0

* The start-up ramps both supplies from zero; with settled = 1 they hold their values
* from the start, for the steps in temperature that begin in the ready state.
vbat_source battery 0 dc {vdd} pwl(0 {settled * vdd} 10u {vdd})
rbattery battery vbat 10
vdvdd_source logic 0 dc {dvdd} pwl(0 {settled * dvdd} 10u {dvdd})
rlogic logic dvdd 100
vpd_source pd_drive 0 0
rpd pd_drive pd 1k

rload vref 0 {1.2 / max(iload, 1e-12)}
cvref vref 0 {cload}
cready ready 0 20f

xdut vbat dvdd 0 pd ready vref rembar

* One step in temperature: the run starts from the ready state of the step
* before (.ic lines) and settles at its own temperature.
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.xopen.start_hv) v(xdut.xopen.xcore.stage1)
tran 0.5u 100u
let vref = v(vref)
let ready = v(ready)
let start_hv = v(xdut.xopen.start_hv)
let stage1 = v(xdut.xopen.xcore.stage1)
wrdata step.dat vref ready start_hv stage1
wrnodev step.ic
.endc

.end
