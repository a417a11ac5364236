* a subcircuit that never ends
.subckt top vbat vss
xm1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
