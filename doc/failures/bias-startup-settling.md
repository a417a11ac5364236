# Bias settled late on the first sizing

The first beta multiplier used L=4 devices throughout (mn1 16/4, mn2 eight fingers of 16/4, PMOS units 4/4). On the bias bench ib_core settled within 10 % only at 15.8 us at typical, against the 10 us target. The gate area on nbias and pbias was near 1 pF, so the loop settled with a time constant of several microseconds at 50 nA, and the PMOS gate capacitance to the well held pbias close to vbat during the ramp, so the mirror conducted only after the ramp ended.

We cut the gate area by a factor of eight (mn1 4/2, PMOS units 1/8) and trimmed the resistor to 245 um. t_start_us is now 10.7 us at typical and 12.0 us at slow_cold. The rest is a 20 % overshoot while the battery still ramps, because the pbias diode must also charge the capacitance from pbias to ground.
