# Dropout sense never tripped at fast_hot

The dropout sense copied the pass mirror's diode with six W=1 L=1 devices in series and compared the copy with four sink fingers of the master bias. At fast_hot the sinks carried 150 nA, more than the copy with the drive at its bound, so the sense could not trip there and the rail band alone judged regulation. At slow_cold the margin was about 1.5 times. The sinks follow a PTAT bias while the diode's current in regulation is nearly flat with temperature, so no sizing holds at both ends.

The pre-regulator now flags its own drive at the bound. Its limiter (six fingers from ib_prereg, about 1.5 uA) sits in triode in regulation, with drive_lim 15 to 21 mV above ground, and drive_lim rises once the limiter carries the whole drive. Four W=4 L=4 sense devices have their sources on drive_lim and their gates one diode drop up (a W=1 L=4 diode on 45 nA from the pre-regulator's PTAT mirror). They hold drive_bound low against a one-finger pull-up in the ready detector until drive_lim rises about 0.1 V, and at the bound itself they are off, so the limiter's current goes to the drive alone. The flag replaces the copy of the diode in the regulated gate.

A scratch bench of the pre-regulator with the master bias stand-in of its unit bench, vdiv and vref at 1.2 V, a 365 kohm load and a 40 Mohm pull-up from 1.75 V ramped the battery down from 3.6 V at 3 mV/us.

| Corner | drive_bound in regulation | Battery at 1% rail drop | Battery at the flag |
|---|---|---|---|
| typical | 21 mV | 1.761 V | 1.708 V |
| slow_cold | 26 mV | 1.770 V | 1.731 V |
| fast_hot | 18 mV | 1.748 V | 1.682 V |

The flag trips at every corner, once the drive reaches its bound, which is 40 to 66 mV of battery after the rail has fallen by 1% (at fast_hot the rail reads 1.661 V and drive_lim 0.21 V at the trip). In between, the rail band (1.381 Vref) takes ready down. Both happen below the 1.9 V at which the battery comparator already clears ready, so on the battery alone the flag is a second guard. It also sees a load or battery step that holds the drive at its bound longer than the 25 us deglitch.
