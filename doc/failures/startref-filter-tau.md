# Filter time constant came out at 30 us

The first filter was a 13.3 Mohm resistor with 1.5 pF, meant for 20 us. The knee string (5.8 Mohm and the pnp) was the source impedance of the filter, so the effective resistance was about 19 Mohm and the rail reached 1.6 V only 86 us after the battery ramp.

In the divider design the filter is driven from the clamped tap, whose impedance is low at every battery voltage because the shunt is always in regulation. The filter is 14 Mohm with 1.39 pF, and unit_startref gives vdiv at 90% of its final value 53 us after the ramp start at typical, 72 us at slow_cold and 41 us at fast_hot.
