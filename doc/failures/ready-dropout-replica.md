# Dropout sense read dropout in regulation

The first dropout sense copied the pass mirror's diode (W=3 L=1) with two W=0.42 L=1 devices in series, expected to carry a fourteenth of its current. At 3.3 V and typical the diode carries 0.41 uA with 1.02 V on its source and gate, and the copy carried 78 nA, a fifth of it, against 75 nA of sink fingers. The dropout node sat at 0.78 V, which reads as dropout, so ready never rose. The narrow devices carry far more than their W/L share.

A single W=0.42 L=4 copy (31 nA) fixed typical, but on the unit_ready bench it tripped at fast_hot only above the drive's bound, and on a 100 us ramp at slow_cold the dropout node sat at 0.6 to 0.74 V in regulation, so ready rose at the hand-over and fell again 130 us later. The copy's share of the diode current moves with temperature (32, 31 and 26 nA at slow_cold, typical and fast_hot with 0.4 uA in the diode), while the sinks follow the master bias (15.5, 25 and 38 nA a finger).

Six W=1 L=1 fingers in series share the diode's short-channel threshold and carry 41, 40 and 39 nA at the three corners, and four sink fingers now set the trip. With 0.4 uA in the diode the dropout node stays at 0.02 to 0.09 V, and with 1.2 uA it rises to 0.74 V at typical and 0.65 V at slow_cold. At fast_hot the sinks carry 150 nA, more than the copy at the drive's bound, so the sense does not trip there and the rail band alone judges regulation. A trip that follows the drive's bound would need a flag from the pre-regulator itself.
