# Impact ionization in the W=1 L=4 pfet bin

With pfet_g5v0d10v5 units of W=1 L=4 the bias bench gave ib_core 455 nA at fast_hot, 1.89 times typical instead of the expected 1.5. The operating point showed a substrate current (isub) of 11.6 nA on each 79 nA unit with 3 V across it. That model bin has a large impact-ionization coefficient. W=2 L=4 gives 0.07 nA and W=1 L=8 gives 1.6 pA under the same bias.

The units are now W=1 L=8 and fast_hot comes out at 1.55 times typical. Note that any pfet_g5v0d10v5 with W near 1 and L near 4 in another block can show the same error at 125 C.
