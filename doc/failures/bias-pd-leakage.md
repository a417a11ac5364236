# Bias outputs leaked in power-down

The first power-down only pulled nbias to ground and discharged nsense. pbias then floated a few hundred millivolts under vbat, and the outputs kept sourcing a few nanoamps. A scratch power-down run showed 28 nA from the battery at fast_hot (8 nA at typical), with ib_core at 7 nA.

A 5 V inverter on pd_hv now drives a PMOS that ties pbias to vbat. The bias draws 0.7 nA at fast_hot in power-down, most of it leakage of the bench loads, and restarts within 4 us of the release.
