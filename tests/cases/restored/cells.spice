* Leaves with kit resistors, as written and as extracted, and a name that only contains the model's
.subckt leaf_a top bottom vss
xr1 top mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
XR2 mid bottom vss SKY130_FD_PR__RES_XHIGH_PO w=1.41 l=14.5
xr3 mid bottom vss sky130_fd_pr__res_high_po_0p35 l=10
.ends leaf_a
.subckt leaf_b top vss
xr4 top vss vss sky130_fd_pr__res_xhigh_po
xrx top vss vss my_sky130_fd_pr__res_xhigh_po w=1 l=2
.ends leaf_b
.subckt leaf_extracted a b vss
XR0 a m vss sky130_fd_pr__res_xhigh_po_1p41 l=7.25
XR1 m b vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1
.ends leaf_extracted
