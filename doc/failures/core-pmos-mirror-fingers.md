# Core: bias mirror ratios lost with narrow fingers

The first core netlist used 1 um and 2 um wide fingers (nf) in the pfet_01v8 mirror that makes the tail and pull-up currents. The pull-up came out at about 26 to 30 times the reference instead of 32 and 40, and the ratio moved with the corner, so vref dropped to 0.73 V in the core's operating point at typical. The same happened in the NMOS split of ib_core (one finger against two of the same width), which gave 0.43 of ib_core at slow_cold instead of 0.5. The fix was 8 um fingers in every PMOS of the mirror (ratio 39.3 of 40 at every corner) and separate, identical NMOS instances for the split. The core's operating-point run (the op of benches/unit/core.sp, and a small mirror deck at the three corners) showed it.
