# Cascoded diode let pbias collapse at start-up

With the PMOS diode under a cascode like the outputs, mn2 pulled pbias to ground during the start-up while pcas was still near vbat and the diode's cascode was off. When pcas formed, ib_ready alone carried 1.5 uA and the bias took another 15 us to come back at slow_cold.

The diode is a plain L=8 unit again. Its source-drain voltage is its own gate-source voltage, which does not move with the battery, so the mirror ratio stays independent of the battery. The offset against the cascoded units is taken up by the resistor trim.
