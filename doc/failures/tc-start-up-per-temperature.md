# tc: one start-up a temperature ended in a false state at 100 C

The tc bench started the whole IP from a battery ramp once for each of its 13 temperatures and read Vref at the end of each 400 us transient. In the sign-off run of commit 19e1fe7 the transient at 100 C, typical, ended with Vref at -0.64 V, one of the false solutions of the kit's xhigh_po strings that the solver finds at switching edges (see the note on transients of the whole IP ending above the battery). Every temperature went through the hand-over edges again, so each one was a fresh chance of such a state, and the 13 start-ups cost about 18 CPU-minutes a corner on the extracted core.

A dc sweep of temperature from the ready state was tried first. Between 27 and 86 C at typical a dozen points fell back to gmin and source stepping even with itl1 and itl2 at 500, and those points landed in other states (ready low at 83 C, Vref at -0.58 V at 104 C), so it was dropped.

The bench now starts the IP once, at the corner's temperature, and then steps the temperature out to each end of the range in steps of at most 15 C (scripts/ready_point.tcl). Each step is a run of 100 us that starts from the node voltages at the end of the step before, with both supplies held at their values, and the step's figures are the averages over its last 20 us. A step whose Vref still moves more than 20 uV between its last two 20 us windows fails. In `signoff sim` runs of the tc bench on the tree of commit 7dd43b4, the run at typical settled each step within a few microseconds, and the whole bench took 2.0 minutes at typical and 2.1 at slow_cold. At fast_hot the restored-coefficient form gave 45.56 ppm/C, where the 13 start-ups had given 45.6 ppm/C.
