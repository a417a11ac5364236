* Rail capacitance: 100 um2 of MIM, two 100 um2 nfet_01v8 gates and a pass device that is no capacitor
.subckt top rail vbat vss
xc1 rail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm1 vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2 vss rail vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm3 rail rail vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends
