# pd_hv stays high when dvdd is removed during power-down

The pd to pd_hv shifter is a static latch with no bias, so it draws no current in either state. When dvdd is absent at power-up it comes up with pd_hv low, and it keeps pd_hv low if dvdd disappears while pd is low. If dvdd is removed while pd is high, the latch keeps pd_hv high and the IP stays powered down until dvdd returns with pd low. The unit_levels bench shows it as pd_hv_nodvdd_v, which equals the battery voltage at every corner.

This is still open. Releasing the latch needs a pull-up on run that works without dvdd and without the master bias. A pull-up from a long pfet_g5v0d10v5 carries 0.4 to 1.8 uA at W=0.42 L=20 in power-down, far over the 100 nA target, and off-state leakage is only femtoamps at 27 C. A bias-free current of a few nanoamps would close it.
