* REMBAR Vref against temperature in the ready state

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=0 battery_ac=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

* One start-up transient a temperature, so that each point is the ready
* state itself: operating points at the ends of the range fall into other
* states from nodesets taken at the corner's own temperature.
.control
save v(vref) v(ready) v(xdut.xopen.start_hv) v(xdut.xopen.xcore.stage1)
echo "temperature vref ready start_hv stage1" > tc.dat
foreach degrees -40 -25 -10 5 15 27 40 55 70 85 100 115 125
  option temp = $degrees
  tran 0.25u 400u uic
  let last = length(v(vref)) - 1
  let vref_at = v(vref)[last]
  let ready_at = v(ready)[last]
  let start_hv_at = v(xdut.xopen.start_hv)[last]
  let stage1_at = v(xdut.xopen.xcore.stage1)[last]
  echo "$degrees $&vref_at $&ready_at $&start_hv_at $&stage1_at" >> tc.dat
  destroy all
end
.endc

.end
