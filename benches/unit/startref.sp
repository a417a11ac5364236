Start-up reference unit testbench: settling, power-down discharge, shut-off and hold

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

* 10 us battery ramp, 2 us power-down pulse at 100 us, ready at 300 us
vsup sup 0 pwl 0 0 10u {vdd}
rsup sup vbat 100

* The bias is off while pd_hv is high.
ven en 0 pwl 0 0 2u 0 10u 1 100u 1 100.1u 0 102u 0 102.1u 1

* control levels with 0.1 us edges, driven at the battery level
vpdctl pdctl 0 pwl 0 0 100u 0 100.1u 1 102u 1 102.1u 0
bpd pdsrc 0 v = v(vbat)*v(pdctl)
rpd pdsrc pd_hv 1k
cpd pd_hv 0 0.1p
vstartctl startctl 0 pwl 0 1 300u 1 300.1u 0
bstart startsrc 0 v = v(vbat)*v(startctl)
rstart startsrc start_hv 1k
cstart start_hv 0 0.1p

vmeas vbat vbat_ref 0
xbias vbat en ib_bias biasmirror scale=1
vib ib_bias ib_startref 0
xstartref vbat_ref 0 start_hv pd_hv ib_startref vdiv rembar_startref
* gate of the pre-regulator's start-up pair
cvdiv_load vdiv 0 50f

* No rshunt here. Its 1e11 ohm on every node of the floating divider and filter drains some
* 0.5 nA after ready, far more than the devices leak, and would show as a false droop.
.option method=gear

.control
save v(vdiv) i(vmeas) i(vib) v(xstartref.divider_top) v(xstartref.divider_tap)
tran 0.2u 420u

* rise from the battery ramp and after the pd pulse
meas tran vdiv_v find v(vdiv) at=290u
let level90 = 0.9*vdiv_v
meas tran t_vdiv90 when v(vdiv)=$&level90 rise=1
let t_vdiv90_us = t_vdiv90*1e6
meas tran t_restart90 when v(vdiv)=$&level90 rise=last
let t_restart90_us = t_restart90*1e6 - 102
print vdiv_v t_vdiv90_us t_restart90_us

* discharge by the 2 us pd pulse
meas tran vdiv_pd_end find v(vdiv) at=102u
let vdiv_pd_mv = vdiv_pd_end*1e3
print vdiv_pd_mv

* current before and after ready
meas tran iblock_on avg i(vmeas) from=280u to=290u
meas tran iin_on avg i(vib) from=280u to=290u
meas tran iblock_off avg i(vmeas) from=400u to=410u
meas tran iin_off avg i(vib) from=400u to=410u
let i_on_na = (iblock_on + iin_on)*1e9
let i_off_na = (iblock_off + iin_off)*1e9
print i_on_na i_off_na

* voltage across the divider's upper resistor, after and before ready
let divider = v(xstartref.divider_top) - v(xstartref.divider_tap)
meas tran divider_on avg divider from=280u to=290u
meas tran divider_off avg divider from=400u to=410u
let divider_ratio = abs(divider_off)/abs(divider_on)
print divider_ratio

* hold while the pre-regulator steers over to vref
meas tran vdiv_ready find v(vdiv) at=300u
meas tran vdiv_hold_min min v(vdiv) from=300u to=400u
meas tran vdiv_hold_max max v(vdiv) from=300u to=400u
meas tran vdiv_hold_end find v(vdiv) at=400u
let droop_mv = (vdiv_ready - vdiv_hold_end)*1e3
let hold_span_mv = (vdiv_hold_max - vdiv_hold_min)*1e3
print droop_mv hold_span_mv
.endc
.end
