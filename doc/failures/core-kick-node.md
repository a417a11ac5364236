# Core: kick on the first-stage output made vref track the rail

The kick was first placed on the first-stage output (the output NMOS gate). It started the core, but while it was on it acted as an input offset of the kick current over the pair's gm, about 10 mV at the inputs and 130 mV at vref. That offset follows the tail current, which changes with the rail, so railstep printed 4.0 mV with the kick on against a 1 mV limit. The kick was moved to the top of R3. A sunk current there pulls the kick-side input below Q1's emitter and turns the output stage off, and in normal operation its offset is set by resistors and the pnp ratio only. railstep now prints 0.14 to 0.36 mV with the kick on and off at the three corners.
