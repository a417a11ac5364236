# Start-up divider running away in the burst transient

In the first runs of the burst bench the battery rose by 20 mV and took 2 mA right after ready, and vdiv went to -0.53 V. The start-up divider floats between two open switches after ready, and in this transient its xhigh_po string ran off to several kilovolts, the same false solution that the operating points of the ready-state benches meet. The bench now sets rshunt=1e12, as those benches do, and the divider stays at its parked voltage.

At slow_cold the same runaway came back at the hand-over with the shunt in place, 1.7 mA into the battery and the IP out of the ready state before the first step. With Gear integration added, as the restart bench already uses, the divider stayed put, but then Vref, the kick node and the core's resistor string jumped from 1.23 V to -0.94 V within one time step of the start_hv edge and stayed there. No circuit element can move the 10 pF on vref by 2 V in that time, so this is a false solution as well. With the shunt raised to 100 Gohm a node (12 pA at vref) and Gear integration, the hand-over passes cleanly at every corner.
