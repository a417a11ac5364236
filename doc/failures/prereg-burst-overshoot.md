# Rail collapse and overshoot on a battery burst

The burst bench steps the battery of the ready IP from 3.6 to 2.1 V and back with 1 us edges. With the first pre-regulator the rail fell to 0.88 V and then rose to 2.80 V at typical, Vref moved by 379 mV and ready fell twice. A 0.3 V step with 1 us edges moved Vref by 16 mV and took the rail to 2.0 V.

The pass device ran in moderate inversion with its gate on the folded cascode's high-impedance output, held against the battery only by 2 pF. A few tens of millivolts of error in its source-gate voltage halved or doubled its current, the 75 kHz loop could not catch the 14 pF rail, and on the way back up the saturated amplifier left the gate at the bottom, so the pass device was fully on.

The pass device is now 20 fingers mirrored from one diode-connected finger at the battery, and the amplifier drives that diode through an NMOS whose gate (amp_out) is referred to ground. A battery edge no longer changes the drive, the gate follows the battery through the diode, and six limiter fingers in the NMOS source cap the diode current at 1.5 uA, so the pass device can never carry more than about 30 uA. About 20 pF of thin-oxide gate was added to the rail. On the burst bench at typical the rail now stays within 1.68 to 1.86 V and ready stays high.
