* a 1.8 V PMOS with its n-well on vbat
.subckt top vbat vreg vss
xm1 vreg vreg vreg vbat sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
