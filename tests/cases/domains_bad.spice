* the inverter's input is start_hv, a battery-domain net, two levels down
.subckt inverter in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 out in vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
.ends
.subckt buffer a y vdd vss
xi1 a mid vdd vss inverter
xi2 mid y vdd vss inverter
.ends
.subckt top vbat vreg vss
xm0 start_hv vreg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xb start_hv out vreg vss buffer
.ends
