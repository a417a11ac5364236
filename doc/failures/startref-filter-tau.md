# Filter time constant came out at 30 us

The filter was first a 13.3 Mohm resistor with 1.5 pF, meant for 20 us. The knee string (5.8 Mohm and the pnp) is the source impedance of the filter, so the effective resistance was about 19 Mohm and the rail reached 1.6 V only 86 us after the battery ramp.

The filter resistor is now 7.2 Mohm. unit_startref gives vdiv at 90% of its final value 57 us after the ramp start at typical, 74 us at slow_cold and 43 us at fast_hot, and unit_prereg shows no rail overshoot.
