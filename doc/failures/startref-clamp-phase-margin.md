# Clamp loop had 16 degrees of phase margin near its onset

The first divider clamp used a plain 0.1 pF Miller capacitor from the shunt's gate to the tap and a 5/9 divider, so the shunt only started to conduct above about 2.15 V. A double-injection loop-gain sweep at the operating point gave 55 degrees at 3.6 V but 16 degrees at 2.15 V at typical. Near the onset the shunt carries a few nA, so its gm is tiny and the right-half-plane zero of the Miller capacitor (gm over Cc) comes down into the crossover region.

A 4 Mohm xhigh_po resistor in series with the capacitor moves the zero into the left half plane, and the divider ratio is now 3/5, so the tap sits above the knee at 2.1 V and the shunt always carries about 20 nA. The margin is now 67 to 79 degrees at 2.1 V and 84 to 87 degrees at 3.6 V over the three corners. The clamp bench steps the battery by 0.5 V in 1 us, and the tap settles with less than 1.1 mV of overshoot at every corner.
