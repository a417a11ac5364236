# Core: dc temperature sweep after a transient gives a wrong answer

In the first unit bench the temperature sweep (dc temp -40 125 5) ran after the start-up transients and gave vref = 1.69 V at -40 C and a TC of 554 ppm/C. The same sweep gave 1.232 V and 25 ppm/C when it ran first, or after op and ac alone. A single pnp at 1 uA also moved by 3 mV at -40 C when its sweep followed a transient. The cause seems to be state that ngspice-45 keeps from the transient, and it was not traced further. The sweep now runs ahead of every transient in benches/unit/core.sp.
