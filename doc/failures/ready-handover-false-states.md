# Hand-over edges and the false solutions of the kit's xhigh_po

The soft start now parks vdiv with its two switches on the vdiv side. The 14 Mohm resistor hangs from vref, and while the switches are open its far end (park_mid) simply follows vref through it. The switches' overlap and channel charge now lands on vdiv, with its 1.39 pF, and on park_mid instead of on vref, the top of R1 and R2. Their gates come from two long inverters (W/L 0.42/8) in series. In the level shifters the start_hv driver is now W/L 0.42/8 on both sides, so the edge that reaches every battery-domain switch takes tens of ns (25 ns falling at slow_cold on 2.1 V, 0.2 us rising on 1.6 V), from a driver about 16 times weaker than before. Neither change costs current. The startup bench gives ready at 96.9 us at typical (99.1 us before), 204.2 us at slow_cold and 87.2 us at fast_hot, and restart and rearm at typical are unchanged within 2 us.

In `signoff sim` runs on commit 9901bac with only these two changes applied (committed as 510b4fd), the three decks that ended in false states ran physically to the end:

| Bench and corner | Before | After |
|---|---|---|
| ramps, slow_cold | 100 us ramp: false state at 241.6 us, Vref 0.42 V, rail 3.42 V on a 2.1 V battery, ready never high | one ready edge per ramp, rail 1.703 to 1.789 V and Vref within 0.053% with ready high, peak 1.789 V, ready 52.6 and 184.0 us after 2.1 V |
| brownout, typical | false state at the first hand-over, 96.6 us, Vref -0.86 V, rail 4.4 V on 3.3 V | peak 1.780 V, ready back in 61.4 and 74.2 us, one edge, rail 1.697 to 1.780 V, Vref within 0.12% |
| brownout, slow_cold | ready at 194 us, then a false state at 321.2 us after the first return, Vref -0.54 V, rail -1.48 V | physical to the end, but after the 1 ms dip the rail peaks at 2.06 V, ready rises twice and Vref is off by 17% with ready high (see below) |

## Where the false states start

We reran each failing deck with the same tran line and more nodes saved. In every case we looked at, the state is found in one short step that follows a long one. In the ramps deck at slow_cold, a step of 125 ns to 241.597 us was followed by one of 9.6 ns, and at 241.6067 us the rail was at 3.77 V on a 2.1 V battery, the start-up divider's tap at 567 V, the middle of R2 at 967 V and the feedback node at -1060 V. Nothing had moved before that step. The Schmitt output (sch) was at 0.75 V and falling, and handover had just begun to rise (5 mV). Every later variant that failed did so at the same point of the sequence, sch between 0.67 and 1.06 V with handover below 70 mV, apart from one at the kick's release. No edge has reached the core at that instant, so we read it as a Newton failure on a long step across the hand-over, whose retry starts from the failed iterate and settles where the resistor strings are negative. Because of that, which run fails moves with any change of the circuit, and a change that clears one deck can open another. The clean runs above show that these three decks now pass, not that the hand-over is safe in every deck and corner.

## Brown-out at slow_cold

With the false state gone, the 1 ms dip to 1.6 V at slow_cold shows two faults of the circuit itself. On the 1.6 V battery the master bias starves, ib_ready falls from 0.79 to 0.52 V, and the rail sags to 0.97 V in dropout. Vref then sits below the battery tap (0.99 against 1.04 V) and the rail tap above the collapsed threshold, so at 593 us ready's arming sees the battery in range and the rail present. The delay runs, and at 768 us the hand-over fires on a 0.97 V rail. When the battery returns, the pre-regulator already follows Vref, the core's Vref overshoots to 1.65 V, the rail reaches 2.06 V, ready rises at 1574.6 us and falls again 2.3 us later on battery_low.

The drive bound still reads correctly in that state (drive_bound high from 580 us on). Letting the delay run before the hand-over only while the drive is under its bound kept the hand-over off through the dip, and ready then rose once after the return with Vref within 0.05%. The rail still peaked at 2.07 V. The start-up reference refills vdiv to 0.96 V during the dip, so the return does not go through the soft start, and the pre-regulator's amplifier comes out of dropout too slowly to hold the rail. That part lies in the pre-regulator and was left alone.

## Attempts that were not kept

| Variant | Run and corner | Result |
|---|---|---|
| soft start and start_hv driver, plus a long (W/L 0.42/4) hand-over inverter | ramps, slow_cold | false state at 242.94 us, kick at 1.56 V, R2 at -136 V, sch 0.769 V |
| same | brownout, typical | passed both hand-overs, false state at 1607.6 us after the 1 ms dip, kick at 2.5 V, sch 1.06 V |
| soft start and start_hv driver, plus arming on the drive bound | ramps, slow_cold | passed |
| same | brownout, slow_cold | false state at 160.7 us, first hand-over, rail -1.97 V, divider tap 1052 V |
| previous, plus the knee string grounded after the hand-over | brownout, typical | passed |
| same | brownout, slow_cold | false state at 404.3 us, hand-over after the first dip |
| previous, plus 0.5 pF on sch and the long hand-over inverter | ramps, slow_cold | passed, ready 216.8 us after 2.1 V |
| same | brownout, slow_cold | physical, one edge per return, only the rail peak (2.07 V) missed |
| same | brownout, typical | timestep too small at 286.7 us, kick release after the first dip |
| previous, plus the hysteresis switch under its sink and a long above_n inverter | brownout, typical | false state at 1633.7 us, hand-over after the 1 ms dip, sch 0.67 V |
| same | brownout, slow_cold | as the previous variant, rail peak 2.07 V |
| same | ramps, slow_cold | still running after 5 min (about twice the usual time), stopped |
| same without the sch capacitor and the long hand-over inverter | brownout, typical | passed |
| same | ramps, slow_cold | passed |
| same | brownout, slow_cold | timestep too small at 243.9 us |

The arming change mends a real fault, and it comes back once the hand-over no longer finds false states. A slow sch alone does not help, since the solver then steps through the hand-over with 1 us steps.
