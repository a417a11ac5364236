* Master bias stand-in. The PTAT voltage over a kit xhigh_po resistor gives the beta multiplier's
* current, with its temperature and resistor corner, and a cascoded PMOS delivers it.
.subckt biasmirror vbat en out scale=1
bptat ptat 0 v = 0.05*(temper+273.15)/300.15*v(en)
xrbias ptat sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l=67.8
vsense sense 0 0
fmirror diode 0 vsense {scale}
xmdiode diode diode vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmout mid diode vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
bcasc casc 0 v = v(vbat)-1.45
xmcasc out casc mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends biasmirror
