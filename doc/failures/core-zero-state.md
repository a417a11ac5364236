# Core: a near-zero state without the kick

Below about 0.4 V on vref neither pnp conducts, both amplifier inputs follow vref and the amplifier has no error to act on, so its systematic offset decides what happens. At typical and fast_hot the core starts by itself, but at slow_cold it stays with vref near 0.3 to 0.4 V (vref_nokick_v = 0.41 in unit_core at slow_cold). The kick is needed there and starts the core with 20 to 100 nA at every corner. The same state catches the DC operating point. In a 12-sample mismatch run of unit_core, several samples solved op at vref = 0.29 V, which made their load-regulation, AC and loop figures meaningless. A .nodeset on vref in the bench steers op and the dc sweep to the ready state, and the bench prints vref_op_v to show it.
