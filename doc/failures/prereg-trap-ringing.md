# Supply current offset after the start_hv edge

In unit_prereg the pre-regulator's battery current jumped by 1.6 to 4 uA at the start_hv falling edge and stayed there, while the drain currents of all its devices were unchanged. Splitting the battery net per device showed equal and opposite currents of about 1 uA in the bodies of the ramp switch and sources, with values that changed with the time step. This is trapezoidal ringing that does not decay and alternates between time points.

The pre-regulator and start-up reference benches set method=gear. The amplifier current then reads 0.82 uA at typical, which matches the sum of the drain currents at the operating point.
