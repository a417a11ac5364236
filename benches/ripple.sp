* REMBAR 10 kHz battery ripple of 50 mV in the ready state, at both load ends

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=1u battery_ac=0

* The ripple starts after ready at every corner and runs for five periods
vripple_source vbat_ripple vbat sin(0 50m 10k 500u)
vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat_ripple dvdd 0 pd ready vref rembar

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9
save v(vref) v(ready) v(vbat_ripple) v(vbat)
foreach current 0 1u
  alterparam iload = $current
  reset
  tran 0.1u 1000u uic
  let vref = v(vref)
  let ready = v(ready)
  let battery = v(vbat_ripple)
  wrdata ripple-{$current}.dat vref ready battery
end
.endc

.end
