# The resistors have no temperature coefficient in ngspice

The resistor unit bench (resunit) showed one res_xhigh_po unit changing by only -5.6 ppm/C from -40 to 125 C, where the kit's model card asks for about -2400 ppm/C. The model builds the resistor body as an R element whose value is an expression of its own voltage, and ngspice applies no tc1 or tc2 and no thermal noise to such an element. Only the two contact heads keep theirs.

There is no fix inside the project, since the kit's model is used as it is. The tc bench runs on that model, so its figures hold for resistors with no temperature coefficient. The bandgap sets Vref by the ratio R1/R3, which the missing coefficient does not move, but the branch currents and so the best K will shift once the body's coefficient is modelled. Noise figures read low for the same reason. doc/kit-res-xhigh-po.md has the numbers.
