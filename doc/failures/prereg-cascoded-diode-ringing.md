# Ringing of a cascoded mirror diode under Cc

With Cc into the source of an NMOS cascode over the mirror's diode, the rail oscillated by 3 to 6 mV at about 1.5 MHz in the ready state, at 2.1 V and at 3.6 V. The loop broken at the gate of the drive NMOS showed a resonance near 1.8 MHz with only 3 dB of gain margin. The diode, its cascode and the 0.45 pF on the cascode's source form a loop of their own with two poles, and the large capacitor on one node and the small gate on the other make it underdamped. Shorter mirror devices moved the resonance up but left the diode with too little headroom, and the circuit fell into a 2.2 MHz relaxation that made the burst bench six times slower.

Cc now goes straight into the uncascoded mirror diode, so the diode and Cc form a single pole at the mirror's gm over Cc. That pole has to stay well above the loop's crossover, so the fold current was doubled to 500 nA a side and the input tail halved to 45 nA. The output side keeps its NMOS cascode, biased from two stacked long diodes. The loop broken at the drive gate then gives 54 to 65 degrees with 200 to 300 kHz crossover at 2.1 and 3.6 V and 150 kohm to 470 kohm of load, at typical.
