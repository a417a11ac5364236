* REMBAR Vref against a 0 to 1 uA load in the ready state

.include ../netlist/rembar.spice
.include common/supplies.inc

* The swept sink below is the load, so the resistor of the common loads is off
.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar
iload_sink vref 0 dc 0

.control
save v(vref) v(ready) v(xdut.xopen.start_hv)
dc iload_sink 0 1u 50n
let vref = v(vref)
let ready = v(ready)
let start_hv = v(xdut.xopen.start_hv)
wrdata loadreg.dat vref ready start_hv
.endc

.end
