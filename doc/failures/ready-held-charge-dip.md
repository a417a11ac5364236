# Rail dip at the ready edge

In the first version of the deglitch, the held capacitor (0.67 pF) was charged from the rail through a W=0.84 L=0.5 switch. It took about 1.1 pC from the 14 pF rail within a few nanoseconds, so the rail fell by 80 mV (1.714 to 1.633 V) at the very instant ready rose on the 1 ms ramp at typical.

The capacitor is now 0.17 pF and its switch is W=0.42 L=2, which charges it within about 1 us. The drain was a single 20 nA finger and is now a stack of four, so the deglitch keeps its length of about 25 us with the smaller capacitor.
