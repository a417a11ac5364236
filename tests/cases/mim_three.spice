* 400 um2 of MIM: a 10x10 cell twice and a 20x10 cap at the top
.subckt cell a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt top a b vss
x1 a vss cell
x2 b vss cell
xc3 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=10
xr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
.ends
