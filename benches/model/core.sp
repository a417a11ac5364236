* REMBAR model fit: the core alone on its master bias, Vref against temperature, rail, battery and load

.param rail=1.79 battery=3.3

* dc analyses hold the corner's battery; the closing transient rises to 3.6 V and falls slowly to 2.1 V
vbattery vbat 0 dc {battery} pwl(0 {battery} 10u {battery} 40u 3.6 60u 3.6 435u 2.1)
vpd pd_hv 0 0
xbias vbat 0 pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels rembar_bias
* The other bias outputs run into ground, near enough to the diodes that take them in the IP.
vsink_prereg ib_prereg 0 0
vsink_ready ib_ready 0 0
vsink_startref ib_startref 0 0
vsink_levels ib_levels 0 0

vrail vreg 0 dc {rail}
xcore vreg 0 ib_core kick vref vref rembar_core
cw_kick kick 0 5f
iload_source vref 0 dc 0

.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vbat) i(vrail)
op
let rail_current = -i(vrail)
echo "rail_current = $&rail_current"
foreach degrees $temperatures
  option temp = $degrees
  op
  let vref_t = v(vref)
  echo "vref_temperature $degrees = $&vref_t"
end
option temp = $corner_temperature
dc vrail 1.6 1.9 0.05
wrdata core_rail.dat v(vref)
dc iload_source 0 1u 0.25u
wrdata core_load.dat v(vref)
* A dc sweep of the battery found other states of the master bias at some points, so the
* battery moves in a slow transient instead, and it runs last (doc/failures/core-dc-temp-after-tran.md).
tran 0.5u 435u
wrdata core_battery.dat v(vref) v(vbat)
.endc

.end
