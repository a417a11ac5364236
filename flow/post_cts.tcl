# Timing repair after the clock tree, at both corners

set ::clock_tree_built 1
read_sdc $::env(REMBAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
