# Short PMOS mirror gave 40 % too much output current

With L=2 units in the pfet_g5v0d10v5 mirror the outputs carried 365 nA at ib_core for a 52 nA branch, which is 40 % above the five-unit ratio. The output devices see about 2.7 V across them against 1 V on the diode, and at L=2 the drain-induced barrier lowering of the 5 V device in weak inversion is large. The bias bench showed it at typical.

The mirror now uses L=8 units. The ratio error is about 6 % and the output current moves by 9 % over a 2.1 to 3.6 V battery.
