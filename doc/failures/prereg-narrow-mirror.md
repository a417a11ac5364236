# Narrow PMOS mirror outputs and a starved fold source

The first steering threshold source was a W=0.8 L=4 copy of the W=4 L=4 bias diode and was meant to carry 50 nA. It carried 115 nA, because of the narrow-width shift of the pfet_g5v0d10v5 threshold, and put the threshold at 0.81 V instead of 0.35 V. The same sizing left the cascode bias only 1.07 V under the battery, so the fold sources had 0.1 V across them and the 2.5% imbalance meant to hold the pass device off did not appear.

The ratioed copies now use W=4 and set the ratio by length, and the cascode bias diode is W=0.42 L=20, which leaves 0.2 V or more across the fold sources at every corner. The operating points in unit_prereg show the intended currents.
