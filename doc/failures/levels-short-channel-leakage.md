# Minimum-length output leaked in power-down

The ready pin inverter was first drawn at L=0.15. On unit_levels at fast_hot the power-down current was 380 nA, nearly all of it from dvdd through the off pfet_01v8 of that inverter.

The inverter is now L=0.5 and the power-down current of the level shifters at fast_hot is 4.4 nA.
