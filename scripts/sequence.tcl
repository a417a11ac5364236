# Figures of the ramp, brown-out and re-arm benches
