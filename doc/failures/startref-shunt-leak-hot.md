# Shunt pulled vdiv down to 1.10 V at fast_hot

With a W=2 L=1 shunt, the clamp bench gave vdiv of 1.098 V at 2.1 V at fast_hot, 70 mV below the divider's own value. The amplifier's output cannot go lower than its tail node (about 0.42 V at 125 C), and the low threshold of the hot, fast device let the shunt sink about 20 nA from a gate at that level.

The shunt is now W=1 L=4, which cuts that current by about eight, and the divider ratio was later raised to 3/5 so that the shunt is always in regulation. vdiv at 2.1 V now reads 1.167 V at fast_hot.
