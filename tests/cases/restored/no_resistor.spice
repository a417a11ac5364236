* A leaf with no xhigh_po resistor
.subckt leaf_c a vss
xr1 a vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends leaf_c
