# Core: input pair squeezed at fast_hot

At fast_hot the amplifier's inputs sit at 0.49 V and the lvt pair needs only about 0.19 V of gate drive, so the common source is near 0.68 V. The first NMOS mirror (w/l 0.5, moderate inversion) held the pair's drains at 0.52 V, which left the pair 0.15 V and put it at the edge of triode. The first-stage gain fell to about 50, the loop gain to 31 dB and the load regulation to 11.5 mV in unit_core at fast_hot. The fix was a weak-inversion mirror (w=48, l=12, drains near 0.40 V when hot) and a pair with w/l 8 (w=120, l=15), which lifts the common source. An n-well on vreg would have lifted it further, but it took the tail's last 50 mV at slow_cold with a 1.5 V rail, so the n-well stays on the common source.
