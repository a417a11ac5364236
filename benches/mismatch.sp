* REMBAR ready-state Vref of one mismatch sample

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg)
tran 0.25u 500u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
wrdata mismatch.dat vref ready vreg
.endc

.end
