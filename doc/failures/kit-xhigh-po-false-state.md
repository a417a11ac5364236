# Kit: transients of the whole IP ending above the battery

With the trapezoidal rule, whole-IP transients ended in states that no circuit can reach. In one sign-off run of the IP with the extracted core, the restart bench's second case at typical left Vref at 4.7 V and the rail at 4.3 V on a 3.3 V battery. The ramps bench at typical stopped with a timestep too small on a drain of the core's input pair, the tc bench at slow_cold and the brownout bench at slow_cold did the same, and the loop bench's start-up transient at fast_hot, 1 pF, 3.6 V ended with ready low and the R1 string at tens of volts. Two mismatch samples of 40 also ended with ready low.

One mechanism fits what was seen. The kit's res_xhigh_po body is rbody times 1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), with V the voltage across the body and Efac about 1/l. That factor falls with the voltage and crosses zero near 52 V across a core unit (l 7.25) and near 97 V across one of twice that length. A Newton step that tries tens of volts on a short unit finds a negative resistor there, which can feed a solution that holds. The half-length units of the K = 10.3 core double Efac, so they meet that region at half the voltage.

Gear integration for every simulation of signoff/rembar.toml ([spice] options) took restart at typical, ramps at typical and railstep back to physical endings, and the benches of the start-up sequence already ran with Gear and a 1 Tohm shunt on every node. At the time of writing, brownout at slow_cold still ends with the rail at 2.07 V and two rising edges of ready, and it is not settled whether that is the circuit or the solver (signoff/pending).
