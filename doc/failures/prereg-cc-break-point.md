# Compensation capacitor on the wrong side of the loop break

With Cc from vreg into the cascode source, the Tian break between vreg_drive and vreg also opened the local pole-splitting loop. The measured gain was that of both loops together and gave a crossover near 650 kHz and no phase margin, although the closed circuit is the same.

Cc now connects to vreg_drive, the pass device's drain. In the top cell the two nets are joined, so nothing changes there, and the loop figures of unit_prereg measure the regulation loop alone.
