# Transients ended with the rail above the battery

Runs of the whole IP ended in states that no circuit can reach: the rail at 2.6 to 4.5 V with a 1.4 to 3.3 V battery, or at -0.96 V, Vref near 5 V and the battery taking 5 mA back. It happened on startup at fast_hot, on rearm at slow_cold, on brownout at typical and slow_cold, on restart at fast_hot and on both ramps at slow_cold, at a different point whenever the saved vectors or the step changed, with trapezoidal steps and with gear. The same 1 ms ramp with the earlier leaves stayed physical.

The parking path of the soft start was first an xhigh_po resistor from vref to a node behind the two parking switches, so with the switches open during start-up one end of the resistor floated. The 1 ms ramp at slow_cold stayed physical without the soft start, and again with the switches moved to the vref side, where the resistor's far end now hangs on vdiv. The 100 us ramp at slow_cold still ran away at 260 us after that, and stayed physical only with rshunt=1e12, which the ready-state benches already set because the start-up divider floats between two open switches after the hand-over. The full-IP benches of this block now set it too, which adds about 1 pA a node.

While this was chased, the battery divider also lost two MIM capacitors (53 and 20 fF, in the ratio of its resistors) that had been added to speed up its tap, and the benches moved to method=gear, as the unit benches already use against trapezoidal ringing. Neither was shown to be needed. The tap's own time constant, about 10 Mohm with its gate and wiring, is near 0.15 us, well under the comparator's delay.

These changes did not remove the cause, and the failures came back on later runs. The runaway is a false solution of the kit's xhigh_po, mostly in the core's short resistor units, found by the solver at switching edges (see the note on switching edges and the core's resistor strings). The benches keep rshunt=1e12, because the knee string and the clamp amplifier's output of the start-up reference do float after the hand-over, held only by junction leakage. The switches later went back to the vdiv side, with the resistor hanging from vref, so that their gate charge lands on the filter capacitor rather than on the top of the core's strings (see the note on hand-over edges and the false solutions of the kit's xhigh_po).
