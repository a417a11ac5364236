# The 2 kohm/sq poly resistor in ngspice

The bandgap core builds R1, R2 and R3 from one unit of sky130_fd_pr__res_xhigh_po (w=1.41, l=14.5, about 21.5 kohm at typical). The unit bench forces 0.5 V across one unit at -40, 27 and 125 C and compares the current with the temperature coefficient on the kit's model card. A second unit, driven by a zero-valued test current, gives its output noise for a comparison with 4kTR.

The model card puts tc1 = -1.47e-3 - 5e-7 * rsheet (so -2.47e-3 /C at 2000 ohm/sq) and tc2 = 2.7e-6 /C^2 on the body, with tnom = 25 C, and smaller coefficients on the two contact heads. The device-details page of the SkyWater PDK documentation ("P- poly precision resistors") gives no figure of its own, because the electrical specification of this resistor is still marked as to be determined.

## Results

All figures below were printed by `signoff sim signoff/rembar.toml resunit --corner typical`. The slow_cold and fast_hot corners move the sheet resistance by +15% and -15% and show the same temperature behaviour.

| Quantity | ngspice | From the model card (R at 27 C scaled by the body coefficients) |
|---|---|---|
| R at -40 C (kohm) | 21.460 | 25.279 |
| R at 27 C (kohm) | 21.464 | 21.464 (reference) |
| R at 125 C (kohm) | 21.440 | 16.825 |
| Box TC over -40 to 125 C (ppm/C) | -5.6 | -2387 |
| Thermal noise at 27 C (nV/sqrt(Hz)) | 1.50 | 18.86 (4kTR) |

ngspice drops the temperature coefficient of the resistor body. The body is an R element whose value is an expression of its own voltage (the voltage coefficient), and ngspice applies neither the model's tc1/tc2 nor thermal noise to such an element. What is left of the temperature dependence and all of the noise come from the two heads (about 136 ohm), so the simulated noise is only 8% of 4kTR in voltage.

## What this means for the design

Every temperature figure of the IP is simulated with temperature-independent resistors. For the core this matters little to first order, because Vref depends on the ratio R1/R3, but the real branch current rises faster with temperature than the simulated PTAT current, and so the optimum K may move by about one unit of R1 once a model with the body coefficient is used. Noise figures of any block that relies on these resistors read low, because the body's noise is missing. A bench that needs the resistors' noise must add it separately, for example as a noise current of sqrt(4kT/R) across each string.
