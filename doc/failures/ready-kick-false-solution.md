# Switching edges leave the core's resistor strings in a false solution

Runs of the whole IP end in states that no circuit reaches, and which runs do so changes with any detail of the deck. The startrail bench at slow_cold ended with the rail at 4.78 V on a 3.6 V battery, after a spike to 2.24 V at 106 us on a 2.1 V battery. The rearm bench at slow_cold ended with Vref at 4.23 V and the rail at 3.35 V on a 2.1 V battery. A given deck repeats its result exactly, so each case can be rerun and taken apart.

We stopped the failing startrail deck where the rail passed 1.95 V and printed every device's state. The core's strings carried 4 mA, with 26 V across each unit of R2, up to 149 kV across single units of R3 and Q2's emitter (e2) at -6.8 kV. The body of res_xhigh_po has a resistance that crosses zero near 7 V per um of length (see the notes on the false operating point of the feedback divider and on transients of the whole IP ending above the battery). A unit of the core is 7.25 um long, so it turns into a source beyond about 52 V, and a string of such units can then hold itself there. A second run with kick, e2 and a node inside R3 saved showed the start. In one step of 0.35 ns at 106.45 us, as Vref passed the 0.9 V threshold and the kick switch began to open, kick went from 0.73 to -0.65 V, e2 to -36 V and the middle of R3 to -447 V.

The kick switch had its drain on the core's kick node (the top of R3) and its gate on the comparator's output. It now sits under the two sink fingers, whose gates are on the steady bias, so its gate edge reaches only their sources and injects no charge into the core. With only that change, the failing startrail and rearm decks at slow_cold ran physically to the end.

Other edges still find the same kind of state:

| Bench and corner | Edge | Where the false state sits |
|---|---|---|
| ramps, slow_cold, 100 us ramp | hand-over rising, 241.6 us | core strings R2 and R3, kick at 6 V |
| brownout, typical | rail collapsing on a 1.6 V battery, 571.1 us | feedback divider of the pre-regulator, 2.7 kV across each leg |
| brownout, typical, with the bias of a later run | hand-over rising, 96.6 us | not printed; Vref at -0.7 V, rail at 4.4 V on 3.3 V |
| brownout, slow_cold | battery return from 1.6 to 2.1 V | not printed; Vref at 4.3 V on a 3.39 V rail, then "timestep too small" at 1.627 ms |

None of these nodes floats. Each sits in a string with a defined end, and only the model's negative resistance holds it at kilovolts. We tried the numerical settings on the first two cases. With itl4=100 and with the KLU solver both failed at the same instant, and trapezoidal integration moved the ramps failure from the 100 us ramp to the 1 ms ramp. ngspice limits no voltage on an R element whose value depends on its own voltage, and rshunt only adds 1 pA a node, so no bench setting that we know removes these states.

The hand-over's start_hv edge reaches vref through the gates of the soft start's parking switches, which sit on the vref side. With the switches moved back to the vdiv side and the 14 Mohm resistor hanging from vref, the failing ramps deck at slow_cold ran physically through both ramps and the failing brownout deck at typical passed the hand-over, though it still failed at 285.5 us after the first dip's return. This was tried on those two decks only, and the soft start was left unchanged.

The sequence figures now refuse a table in which Vref rises more than 0.5 V above the rail, so a run that finds such a state fails instead of giving numbers.
