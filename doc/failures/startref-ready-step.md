# vdiv steps at the start_hv edge

At ready, vdiv first drifted up by 11 mV in 100 us and, in a bench with rshunt=1e11, down by 41 mV. The drift up came from the load PMOS of the clamp amplifier, which kept leaking into the floating clamp_gate once the tail was cut, and the 0.1 pF Miller capacitor coupled the rise into the tap. The droop was the bench's own, because rshunt puts 1e11 ohm on each of the forty or so nodes of the floating divider and filter, which is about 0.5 nA.

The load's gate is now pulled to the battery and the tail is opened by a switch at ready, and unit_startref runs without rshunt. What is left is a step of 5 mV at typical, 14 mV at slow_cold and 8 mV at fast_hot in the first 5 us after the edge, and vdiv holds flat after that. Most of it is the charge that the divider's own parasitic capacitance (about 70 fF in all) takes from the tap as its two legs settle to the tap voltage, and the rest is the clamp loop pulling clamp_gate down while the tap dips. The bottom leg takes more charge than the top leg gives back below about 2.9 V, so the step is largest at a 2.1 V battery.
