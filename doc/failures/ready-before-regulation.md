# Ready rises before the rail regulates on a slow battery ramp

The ramps bench on the first circuit showed the detector's ready with the battery still under its range. On the 1 ms ramp at typical, ready rose 122 us before the battery reached 2.1 V, and while it was high the rail sat as low as 1.29 V and Vref was 6.2% from its final value. At slow_cold the same ramp gave a rail of 1.34 V and a Vref error of 5.0% with ready high, 198 us before the battery was in range. The 100 us ramp was clean at both corners.

The detector judged Vref alone. The core already gives a Vref above the 0.9 V threshold on a 1.2 V rail, so the threshold and the delay passed while the start-up rail was still following the battery, and the pin went high together with the hand-over.

The hand-over and the ready pin are now two events. The delay only runs with Vref above the threshold, the rail above about 1.45 V and the battery above 1.9 V (a divider against Vref), and the hand-over follows it. Ready then needs the rail above 1.381 Vref and the pass device out of dropout, both judged after the hand-over, and a deglitch of about 25 us holds it through a short loss of regulation.
