# Bias started late with large gate capacitance on pbias

With 1.4 pF of PMOS gate capacitance from pbias to vbat and a 0.2 pF capacitor on ncas, t_start_us on the bias bench was 23.9 at typical and 48.7 at slow_cold, against 30. pbias is pulled down only by mn2, which its resistor limits to about 70 nA, and after the start-up the loop settles with the gate capacitance over the diode's transconductance.

A copy of mn1 now pulls pbias down while nsense is low, so pbias moves at the injected current, and the capacitor on pbias is halved to 0.7 pF (W=20 L=20). t_start_us is 14 us at typical and 21 us at slow_cold on a scratch run.
