# Compensation capacitor charged by the battery edge

The first version of the bounded drive kept Cc between the rail and the source of a PMOS cascode of the folded cascode. That source sits a fixed voltage under the battery, so a 1.5 V battery edge had to move Cc's lower plate by 1.5 V, and the 0.9 pC this takes went through the cascode and the mirror into amp_out. amp_out fell by 250 mV within 1 us, the drive turned off, and the rail still fell to 0.92 V and rose to 2.49 V at typical.

Cc now ends on a node referred to ground, the diode of the NMOS mirror. A battery edge then moves no charge through Cc, and the drive stays put. The rail of the same bench moved by less than 0.2 V.
