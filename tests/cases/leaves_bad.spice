* one of each fault: an ideal capacitor, a MOS with no pd, m= on an own cell, an unknown model
.subckt unit a b vss
xr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
.subckt cell in out vdd vss
c1 out vss 1p
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58
xu1 out vdd vss unit m=2
xq1 vss vss out nokit_pnp
.ends
