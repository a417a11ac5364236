REMBAR ready detector unit bench: thresholds, kick, delay and current

* ib_ready as the master bias delivers it at the typical, slow_cold and fast_hot batteries
.param ib_set={vdd < 2.5 ? 62n : (vdd > 3.45 ? 152n : 98n)}
.option method=gear

xdut vreg 0 vbat vref ib_in pd_hv drive_bound kick handover ready_lv discharge rembar_ready

* battery, and the pre-regulator's bound sense as it sits there: gates one diode drop up on
* about half of ib_ready, sources on drive_lim, which rises from 20 mV to 0.4 V with the drive
* at its bound from 170 to 190 us
vbatsrc vbat 0 {vdd}
ibound 0 bound_ref {ib_set / 2}
xmboundref bound_ref bound_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsense1 drive_bound bound_ref drive_lim 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsense2 drive_bound bound_ref drive_lim 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsense3 drive_bound bound_ref drive_lim 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsense4 drive_bound bound_ref drive_lim 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
vlim drive_lim 0 pwl(0 0.02 170u 0.02 170.1u 0.4 190u 0.4 190.1u 0.02)

* rail, bias current and power-down
vregsrc regsrc 0 pwl(0 0 20u 1.75)
rreg regsrc vreg 1k
iready 0 ib_in pwl(0 {ib_set} 300u {ib_set} 301u 0 340u 0 341u {ib_set})
vpd pdsrc 0 pwl(0 0 300u 0 300.1u {vdd} 340u {vdd} 340.1u 0)
rpd pdsrc pd_hv 10k

* vref: slow ramps through the upper and lower thresholds
vrefsrc refsrc 0 pwl(0 0 30u 0 35u 0.7 95u 1.0 100u 1.2 200u 1.2 205u 1.0 265u 0.7 275u 0.7 280u 1.2)
rref refsrc vref 10k
cref vref 0 5p

* kick sinks from a core-like node at 0.6 V
vkick kick 0 0.6

* handover and ready_lv drive level shifter gates, discharge the soft-start reset
xload 0 handover 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadready 0 ready_lv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloaddis 0 discharge 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
save vref handover ready_lv discharge drive_bound i(vregsrc) i(vkick) xdut.dly
tran 50n 420u 0 200n

let ikick = -i(vkick)
let ireg = -i(vregsrc)

* thresholds and delay
meas tran t_up when ikick=10n fall=1 from=30u
meas tran vth_up_v find v(vref) when ikick=10n fall=1 from=30u
meas tran t_rdy when v(handover)=0.875 rise=1
meas tran t_rdy_pin when v(ready_lv)=0.875 rise=1
meas tran vth_dn_v find v(vref) when v(handover)=0.875 fall=1 from=200u
meas tran t_rearm when ikick=10n rise=1 from=200u
meas tran t_rdy_pd when v(handover)=0.875 rise=1 from=341u
let hyst_mv = 1000*(vth_up_v-vth_dn_v)
let t_delay_us = 1e6*(t_rdy-t_up)
let t_ready_after_handover_us = 1e6*(t_rdy_pin-t_rdy)
let t_delay_pd_us = 1e6*(t_rdy_pd-340.1e-6)

* kick, current and levels
meas tran ikick_on avg ikick from=22u to=30u
meas tran ikick_off avg ikick from=150u to=195u
meas tran ireg_ready avg ireg from=150u to=195u
meas tran ireg_start avg ireg from=22u to=30u
meas tran ireg_pd avg ireg from=320u to=339u
meas tran handover_start_max_v max v(handover) from=0 to=70u
meas tran handover_high_v avg v(handover) from=150u to=195u
meas tran ready_lv_high_v avg v(ready_lv) from=150u to=195u
meas tran discharge_max_v max v(discharge) from=150u to=195u
meas tran bound_regulated_v max v(drive_bound) from=150u to=169u
meas tran bound_at_bound_v min v(drive_bound) from=180u to=190u
meas tran handover_pd_v max v(handover) from=305u to=340u
meas tran ready_lv_pd_v max v(ready_lv) from=305u to=340u
meas tran dly_pd_v max v(xdut.dly) from=305u to=340u
let ikick_on_na = 1e9*ikick_on
let ikick_off_na = 1e9*ikick_off
let ireg_ready_na = 1e9*ireg_ready
let ireg_start_na = 1e9*ireg_start
let ireg_pd_na = 1e9*ireg_pd
print vth_up_v
print vth_dn_v
print hyst_mv
print t_delay_us
print t_ready_after_handover_us
print t_delay_pd_us
print ikick_on_na
print ikick_off_na
print ireg_ready_na
print ireg_start_na
print ireg_pd_na
print handover_start_max_v
print handover_high_v
print ready_lv_high_v
print discharge_max_v
print bound_regulated_v
print bound_at_bound_v
print handover_pd_v
print ready_lv_pd_v
print dly_pd_v
.endc
.end
