* an instance with fewer nodes than its subcircuit has ports
.subckt cell a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top vbat vss
x1 vbat vss cell
.ends
