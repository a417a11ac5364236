* REMBAR model fit: the core alone on its master bias, Vref against temperature, rail, battery and load

.param rail=1.79 battery=3.3

* dc analyses hold the corner's rail and battery. The closing transient takes the rail up to
* 1.9 V and slowly down to 1.6 V, then the battery up to 3.6 V and slowly down to 2.1 V.
vbattery vbat 0 dc {battery} pwl(0 {battery} 170u {battery} 190u 3.6 200u 3.6 575u 2.1)
vpd pd_hv 0 0
xbias vbat 0 pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels rembar_bias
* The other bias outputs run into ground, near enough to the diodes that take them in the IP.
vsink_prereg ib_prereg 0 0
vsink_ready ib_ready 0 0
vsink_startref ib_startref 0 0
vsink_levels ib_levels 0 0

vrail vreg 0 dc {rail} pwl(0 {rail} 10u {rail} 30u 1.9 40u 1.9 140u 1.6 160u {rail})
xcore vreg 0 ib_core kick vref vref rembar_core
cw_kick kick 0 5f
iload_source vref 0 dc 0

.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vreg) v(vbat) i(vrail)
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
dc iload_source 0 1u 0.25u
wrdata core_load.dat v(vref)
* dc sweeps of the rail and the battery found other states at some points, so both move in
* a slow transient instead, and it runs last (doc/failures/core-dc-temp-after-tran.md).
tran 0.5u 575u
wrdata core_ramps.dat v(vref) v(vreg) v(vbat)
.endc

.end
