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
ven en 0 pwl 0 0 2u 0 10u 1 100u 1 100.1u 0 102u 0 102.1u 1 110u 1
bpd pdsrc 0 v = v(vbat)*((time > 100u && time < 102u) ? 1 : 0)
rpd pdsrc pd_hv 1k
cpd pd_hv 0 0.1p
bstart startsrc 0 v = v(vbat)*(time < 300u ? 1 : 0)
rstart startsrc start_hv 1k
cstart start_hv 0 0.1p

vmeas vbat vbat_ref 0
xbias vbat en ib_bias biasmirror scale=1
vib ib_bias ib_startref 0
xstartref vbat_ref 0 start_hv pd_hv ib_startref vdiv rembar_startref
* gate of the pre-regulator's start-up pair
cvdiv_load vdiv 0 20f

.option rshunt=1e11 gminsteps=0 method=gear

.control
save v(vdiv) i(vmeas) i(vib)
tran 0.2u 400u

meas tran vdiv_v find v(vdiv) at=290u
let level90 = 0.9*vdiv_v
meas tran t_vdiv90 when v(vdiv)=$&level90 rise=1
let t_vdiv90_us = t_vdiv90*1e6
meas tran vdiv_pd_v find v(vdiv) at=102u
meas tran t_restart90 when v(vdiv)=$&level90 rise=last
let t_restart90_us = t_restart90*1e6 - 102
print t_vdiv90_us t_restart90_us

meas tran iblock_on find i(vmeas) at=290u
meas tran iin_on find i(vib) at=290u
meas tran iblock_off find i(vmeas) at=395u
meas tran iin_off find i(vib) at=395u
let i_on_na = (iblock_on + iin_on)*1e9
let i_off_na = (iblock_off + iin_off)*1e9
let divider_ratio = i_off_na/i_on_na
print i_on_na i_off_na divider_ratio

meas tran vdiv_hold_v find v(vdiv) at=395u
let droop_mv = (vdiv_v - vdiv_hold_v)*1e3
print droop_mv
.endc
.end
