# Supply current figure jumped between runs

On unit_ready the vreg current after ready came out at 26 nA in one run and 108 nA in another after only the list of saved vectors changed. The current through the ready_lv load gate alternated by about 40 nA from one time point to the next, which is the point-to-point ringing of the trapezoidal method on a node held by a small device.

The unit benches set method=gear, and the ringing is gone. Averaged currents from trapezoidal runs should be checked for this.
