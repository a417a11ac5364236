Start-up reference clamp: vdiv and the tap's current split over a slow 2.1 to 3.6 V battery sweep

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

* Settle at 2.1 V, sweep up to 3.6 V over 300 us (slow against the 20 us filter), then
* 0.5 V battery steps in 1 us down and back up to show any ringing of the clamp loop.
vsup sup 0 pwl 0 0 10u 2.1 200u 2.1 500u 3.6 540u 3.6 541u 3.1 580u 3.1 581u 3.6 620u 3.6
rsup sup vbat 100
ven en 0 pwl 0 0 2u 0 10u 1
bstart startsrc 0 v = v(vbat)
rstart startsrc start_hv 1k
cstart start_hv 0 0.1p
rpd pd_hv 0 1k

vmeas vbat vbat_ref 0
xbias vbat en ib_startref biasmirror scale=1
xstartref vbat_ref 0 start_hv pd_hv ib_startref vdiv rembar_startref
* gate of the pre-regulator's start-up pair
cvdiv_load vdiv 0 50f

* One divider unit at 0.6 V gives the unit resistance at the corner, so the bench can turn the
* voltages across the divider's legs into currents.
vunit unit_top 0 0.6
xrunit unit_top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=217

.option method=gear

.control
save v(vdiv) i(vmeas) i(vunit) v(xstartref.divider_top) v(xstartref.divider_tap) v(xstartref.divider_bottom)
tran 0.5u 620u

meas tran vdiv_min_v min v(vdiv) from=200u to=540u
meas tran vdiv_max_v max v(vdiv) from=200u to=540u
meas tran vdiv_2v1_v find v(vdiv) at=200u
meas tran vdiv_3v6_v find v(vdiv) at=540u
let rail_min_v = 1.458*vdiv_min_v
let rail_max_v = 1.458*vdiv_max_v
print vdiv_min_v vdiv_max_v rail_min_v rail_max_v

* current split at the tap
let runit = 0.6/abs(i(vunit))
let itop = (v(xstartref.divider_top) - v(xstartref.divider_tap))/(4*runit)
let ibottom = (v(xstartref.divider_tap) - v(xstartref.divider_bottom))/(6*runit)
let ishunt = itop - ibottom
meas tran itop_2v1 find itop at=200u
meas tran itop_3v6 find itop at=540u
meas tran ishunt_2v1 find ishunt at=200u
meas tran ishunt_3v6 find ishunt at=540u
let divider_2v1_na = itop_2v1*1e9
let divider_3v6_na = itop_3v6*1e9
let shunt_2v1_na = ishunt_2v1*1e9
let shunt_3v6_na = ishunt_3v6*1e9
print divider_2v1_na divider_3v6_na shunt_2v1_na shunt_3v6_na

* block current at 3.6 V, without the bias input
meas tran iblock_3v6 avg i(vmeas) from=530u to=540u
let iblock_3v6_na = iblock_3v6*1e9
print iblock_3v6_na

* tap around the battery steps, against its settled value
meas tran tap_low_settled find v(xstartref.divider_tap) at=580u
meas tran tap_low_min min v(xstartref.divider_tap) from=541u to=580u
meas tran tap_low_max max v(xstartref.divider_tap) from=541u to=580u
meas tran tap_high_settled find v(xstartref.divider_tap) at=620u
meas tran tap_high_min min v(xstartref.divider_tap) from=581u to=620u
meas tran tap_high_max max v(xstartref.divider_tap) from=581u to=620u
let step_down_under_mv = (tap_low_settled - tap_low_min)*1e3
let step_down_over_mv = (tap_low_max - tap_low_settled)*1e3
let step_up_under_mv = (tap_high_settled - tap_high_min)*1e3
let step_up_over_mv = (tap_high_max - tap_high_settled)*1e3
print step_down_under_mv step_down_over_mv step_up_under_mv step_up_over_mv
.endc
.end
