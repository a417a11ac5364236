# Wide output cascodes coupled the battery edge into ib_core

The first PMOS cascodes were W=4 L=1 for each mirror unit (W=20 for ib_core). On a scratch bias run ib_core stepped down by 7 % as soon as the 1 us battery edge began and back up when it ended. The cascode's drain junction to its n-well on vbat is the output node's own capacitance to the battery, about 10 fF at W=20, so the edge injected 15 nA straight into the output.

The cascodes are now W=1 L=1 for each unit. The step through the junction is about 2 %.
