# Self-cascoded mirror units lost the battery edge

We tried each PMOS unit as a composite device, an L=8 unit at vbat with a W=4 L=1 device above it on the same gate. The static slope of ib_core over 2.1 to 3.6 V fell from 8 % to 1.4 %, but on a scratch bias run with a 1 us battery edge ib_core dipped by 27 % instead of 14 %. The wide upper devices put their gate-drain overlap between pbias and the output nodes, which do not follow the battery, so pbias gained capacitance to ground. The L=0.5 variant kept the 8 % slope.

The units now sit under cascodes with a gate of their own (pcas), so the overlap of the cascodes loads pcas and not pbias.
