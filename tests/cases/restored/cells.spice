* Two leaves with kit resistors, a resistor of another bin and a name that only contains the model's
.subckt leaf_a top bottom vss
xr1 top mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
XR2 mid bottom vss SKY130_FD_PR__RES_XHIGH_PO w=1.41 l=14.5
xr3 mid bottom vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends leaf_a
.subckt leaf_b top vss
xr4 top vss vss sky130_fd_pr__res_xhigh_po
xrx top vss vss my_sky130_fd_pr__res_xhigh_po w=1 l=2
.ends leaf_b
