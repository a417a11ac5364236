# Model bench: dc sweeps of the battery on the blocks alone

The first model bench swept the battery with dc analyses on the pre-regulator alone and on the core alone, each from nodesets taken from the whole IP's ready state. On the pre-regulator the sweep from 1.6 V upward sat at -0.64 V of rail below 3.1 V at typical, where a current-source load pulled the rail of the off state below ground. With a resistive load and the sweep walking down from 3.6 V, slow_cold still gave a rail of about 5 mV from 3.6 to 2.6 V and at 1.85 V, 1.79 V at 2.35 and 2.1 V, and 2.71 V on a 1.6 V battery, which is the xhigh_po divider's false point (doc/failures/prereg-xhigh-false-op.md). On the core alone Vref jumped by 0.17 mV between 3.1 and 3.35 V at typical, and read 0.61 V at 2.6 V at slow_cold. A dc sweep of the core's rail read 0.57 V at 1.65 V at slow_cold, which made the fitted rail sensitivity 0.94 V/V and the model 7.4 mV off the transistors at 115 C.

The pre-regulator now takes the battery in a slow transient (up to 3.6 V, then down at 4 mV/us) that starts from the operating point at the corner's own battery, and the core takes its rail and then its battery the same way (down at 3 and 4 mV/us). The bench reads them where the ramp falls through each level. The pre-regulator's battery is set to the corner's, because a deck default of 3.3 V left the slow_cold operating point in the off state. The fit stops when the rail is negative, above the battery, or never above 1 V.

A related failure came with the planted slow delay capacitor. Ready then rose at 355 us at slow_cold, the rail was still rising at the end of the 400 us start-up, and the operating point of the ready-state analyses failed gmin and source stepping and came out with ready low. The bench now lets the ready state settle for one 100 us step with the supplies held, as the tc bench does, before it takes any nodeset from it.
