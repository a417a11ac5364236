# Schmitt trigger tripped near vreg

The first Schmitt trigger on the delay capacitor had both feedback devices of the six-transistor cell, with its pull-down starved to one 20 nA finger. The NMOS feedback device held the middle node of the pull-down stack at vreg minus a threshold, so the rising input tripped only at about 1.65 V with vreg at 1.75 V. The unit_ready bench showed a 64 us delay at typical.

The NMOS feedback device is removed. The rising threshold is now where the PMOS stack falls below the starved pull-down current, about vreg minus 0.9 V, and the capacitor was resized for 40 us. Note that the delay follows vreg: at typical it is 25 us on a 1.5 V rail and 53 us on a 1.95 V rail.
