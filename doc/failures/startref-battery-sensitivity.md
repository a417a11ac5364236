# Knee moved 80 mV over the battery range

With L=8 mirror devices the knee of the start-up reference moved from 1.20 V to 1.28 V between 2.1 V and 3.6 V at typical and by 120 mV at fast_hot. Part of it was the channel-length modulation of the NMOS copy and the PMOS source, whose drain voltages follow the battery. The rest came from the test bias source, a pfet_g5v0d10v5 cascode of W=4 L=2, which delivered 10% more current at 3.6 V than at 2.1 V at fast_hot with the same terminal voltages relative to the battery. L=1 and L=8 do not show this, so the L=2 bin is avoided.

The mirror devices are now L=16 and the bias stand-in uses an L=1 cascode. The knee now serves as the reference of the divider's clamp, and it still moves by about 30 mV over the battery range. The clamp bench gives vdiv between 1.167 and 1.204 V over 2.1 to 3.6 V at every corner.
