Start-up reference clamp: vdiv over a slow 2.1 to 3.6 V battery sweep

.param vdd=3.3 dvdd=1.8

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

* settle at 2.1 V, then sweep up to 3.6 V over 300 us, slow against the 20 us filter
vsup sup 0 pwl 0 0 10u 2.1 150u 2.1 450u 3.6 500u 3.6
rsup sup vbat 100
ven en 0 pwl 0 0 2u 0 10u 1
bstart startsrc 0 v = v(vbat)
rstart startsrc start_hv 1k
cstart start_hv 0 0.1p
vpd pd_hv 0 dc 0

xbias vbat en ib_startref biasmirror scale=1
xstartref vbat 0 start_hv pd_hv ib_startref vdiv rembar_startref
cvdiv_load vdiv 0 20f

.option rshunt=1e11 gminsteps=0 method=gear

.control
save v(vdiv)
tran 0.5u 500u
meas tran vdiv_min_v min v(vdiv) from=150u to=500u
meas tran vdiv_max_v max v(vdiv) from=150u to=500u
meas tran vdiv_2v1_v find v(vdiv) at=150u
meas tran vdiv_3v6_v find v(vdiv) at=500u
let rail_min_v = 1.458*vdiv_min_v
let rail_max_v = 1.458*vdiv_max_v
print rail_min_v rail_max_v
.endc
.end
