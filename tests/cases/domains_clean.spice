* two-level design whose battery nets reach 5 V devices only
.subckt shifter hv lv out vss
xm1 out lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xm2 out out hv hv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends
.subckt inverter in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt top vbat vreg vss
xs vbat lv start_hv vss shifter
xi lv lvb vreg vss inverter
xr vdiv vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends
