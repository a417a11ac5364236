* a 1.8 V gate on the battery divider's tap inside a leaf, and a top net of the same name
.subckt sense vbat vss out
xr1 vbat battery_tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xm1 out battery_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt top vbat vreg vss battery_tap
xs vbat vss out sense
xm2 vreg battery_tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
