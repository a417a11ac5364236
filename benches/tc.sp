* REMBAR Vref against temperature in the ready state

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

.nodeset v(vref)=1.2 v(xdut.vreg)=1.75 v(ready)={dvdd}

.include common/ready_state.inc

.control
save v(vref) v(ready) v(xdut.xopen.start_hv) v(xdut.xopen.xcore.stage1)
dc temp -40 125 5
let vref = v(vref)
let ready = v(ready)
let start_hv = v(xdut.xopen.start_hv)
let stage1 = v(xdut.xopen.xcore.stage1)
wrdata tc.dat vref ready start_hv stage1
.endc

.end
