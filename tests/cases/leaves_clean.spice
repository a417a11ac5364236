* kit devices only, with junction geometry
.subckt unit a b vss
xr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
.subckt cell in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58
+ ps=4.58 pd=4.58
xu1 out vdd vss unit
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
