# Current-buffer compensation peaked above the loop bandwidth

The first sizing ran the input pairs at a 200 nA tail with Cc of 1.5 pF and a 1 pF gate-to-battery capacitor. With Cc tied to vreg the loop broken between vreg_drive and vreg showed a 17 degree margin. Moving Cc to vreg_drive gave a clean 133 kHz crossover, but the gain came back above 0 dB near 600 kHz with a 5 to 8 dB peak.

The peak is the local loop through the pass device, the rail capacitor, Cc and the output cascode. Its second pole sits at the cascode gm over Cc, and at equal currents the cascode gm is no larger than the input gm, so that pole fell below the local crossover. The cascode gm has to be several times the input gm for this compensation to work.

The tail is now 90 nA, Cc 0.6 pF and the gate capacitor 2.0 pF. The loop section of unit_prereg gives 64 to 77 degrees over the three corners at 2.1 V and 3.6 V with a 4.8 uA load, and no peak. With only 0.3 uA of external load the margin drops to 44 to 60 degrees, which was seen in a scratch sweep.
