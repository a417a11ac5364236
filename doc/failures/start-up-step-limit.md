# Start-ups: long solver steps across the kick's release landed in false states

With the new pre-regulator and soft start, the sign-off run of commit 7d541b7 lost most of slow_cold. The startup bench ended with the rail at 0 V and about 0.9 mA from the battery, the start-up transients of psrr, noise and one loop case stopped with a timestep too small at 126 to 139 us, the ramps bench found Vref at 2.31 V on a 1.79 V rail at 218 us, restart never reached its second case, and brownout at fast_hot stopped with a timestep too small at 1.15 ms. In the mismatch bench, sample 40 at typical failed the same way: in the step at 66.2 us, where Vref passes the detector's threshold and the kick is released, the top of the start-up divider went to -15 V and its tap to -0.9 V on a 3.3 V battery, after which the rail collapsed.

Each of these runs had let the solver take steps of 0.25 or 0.5 us, and the false states began in one step across a fast edge, as the note on hand-over edges describes. itl4 of 40 and of 200 left the mismatch sample exactly as it was, so no step had failed to converge: the solver converged onto the false solution in that one step. With the largest step cut to 0.1 us, in reruns of those decks from the run folders of 7d541b7 and in `signoff sim` runs on 21ba4fd, the same mismatch sample, the startup and psrr start-ups at slow_cold, ramps and restart at slow_cold, and brownout at typical and fast_hot all ran physically and met their rows. The start-up itself took no longer (24 s for the first 150 us of the mismatch sample either way), because the steps are short there anyway, but the quiet tail of each run costs more.

Every start-up of the whole IP now runs with steps of at most 0.1 us (the startup, restart, ramps, brownout, rearm, startrail, pd, burst, railstep and mismatch decks, and the start-up into the ready state of the command benches). The ready-state start-up now runs to 400 us and the mismatch start-up to 350 us, where the slowest of 40 typical samples had been ready at 141 us and had settled to 0.1 uV by 300 us. This makes false states rarer. It does not rule them out, and the benches keep their checks that refuse a state no circuit reaches.
