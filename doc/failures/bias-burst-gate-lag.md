# Bias currents followed the battery edges

With a plain PMOS diode on pbias, a 3.6 to 2.1 V battery step with 1 us edges moved Vref by 64.8, 56.7 and 77.9 mV (typical, slow_cold, fast_hot) on the burst bench, and the worst psrr was -21.2 dB near 130 kHz. pbias has capacitance to ground (mostly the drain of mn2) and is held only by a 45 nA weak-inversion diode, so it lagged the battery and ib_core fell by 70 % during the falling edge on a scratch bias run. A static part added to it: the outputs' source-drain voltage follows the battery while the diode's does not, and ib_core moved by 8 % over 2.1 to 3.6 V.

An NMOS cascode on mn2 with its gate on a diode stacked on mn1, plus 0.7 pF of PMOS gate capacitance from pbias to vbat, brought the burst to 11.3 mV at typical and psrr_worst to -36.8 dB, but fast_hot still gave 14.1 mV. The remaining error was mostly the 8 % static slope.

Every PMOS unit now sits under a cascode whose gate (pcas) is a narrow diode, so all units keep the same 0.13 to 0.34 V across them at any battery, and ib_core moves by 0.3 % over the range at typical (1.3 % at slow_cold). pcas and pbias both have gate capacitance to vbat, and ncas has capacitance to ground. The burst bench gives 5.0 mV at typical and psrr_worst is -42.6 dB.
