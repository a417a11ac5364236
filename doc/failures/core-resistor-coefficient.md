# Core: temperature coefficient and load regulation on real resistors

ngspice runs the kit's res_xhigh_po without the body's temperature coefficient (doc/kit-res-xhigh-po.md), so the first core was centred on resistors that do not move with temperature. With the linear copy of the resistor that keeps the kit's coefficients (benches/common/res_xhigh_po_linear.spice, about -2380 ppm/C), the box TC of the whole IP rose from 24, 27.5 and 15 ppm/C to 45.2, 44.3 and 51.7 ppm/C at typical, slow_cold and fast_hot, and Vref rose steadily with temperature. The load regulation at slow_cold went from 2.5 to 3.23 mV, over its 3 mV limit (`signoff sim signoff/rembar.toml tc_restored` and `loadreg_restored`).

The cause is the PTAT branch current. Vref = VEB1 + (R1/R3) dVEB holds the ratio, but the branch current is dVEB/R3, and with R3 falling by a quarter from 27 to 125 C the current rises faster than PTAT. VEB1 then falls more slowly with temperature, which shows up as a slope of about 0.07 mV/C at Vref. At -40 C the same resistors are 18% longer, so the master bias (a beta multiplier on xhigh_po) and with it the core's pull-up fall, and the output stage is left with a fraction of a microampere once 1 uA of load is taken.

The two models' best K lie about 0.2 apart, which is one unit of R1 over five units of R3. A shift of a whole unit only traded one model against the other (49 ppm/C on the kit's model at slow_cold, computed from the curves), so R3 became ten units and R1 and R2 103 units of half the length (w 1.41, l 7.25), for K = 10.3 in steps of 0.1 with the branch currents unchanged. The pull-up went from 36 to 44 fingers (4.5 to 5.5 uA at typical). The figures after the change are in the README's results table.
