# Burst rows with the burst_vref row left out
[[bench]]
name = "burst"
deck = "benches/burst.sp"

[[spec]]
name = "burst_rail_low"
figure = "burst.vreg_min_v"
unit = "V"
min = 1.6

[[spec]]
name = "burst_rail_high"
figure = "burst.vreg_max_v"
unit = "V"
max = 1.85

[[spec]]
name = "burst_ready"
figure = "burst.ready_falls"
max = 0

[[spec]]
name = "rail_ready"
figure = "startup.vreg_v"
min = 1.6
max = 1.9
