Pre-regulator unit testbench: start-up, steering, loop gain and rail rejection

.param vdd=3.3 dvdd=1.8

* master bias stand-in
.include ../common/biasmirror.spice

* start-up from a 10 us battery ramp, a 2 us power-down pulse at 70 us, ready at 220 us
vsup sup 0 pwl 0 0 10u {vdd}
rsup sup vbat 100
ven en 0 pwl 0 0 2u 0 10u 1 70u 1 70.1u 0 72u 0 72.1u 1 80u 1
bpd pdsrc 0 v = v(vbat)*((time > 70u && time < 72u) ? 1 : 0)
rpd pdsrc pd_hv 1k
cpd pd_hv 0 0.1p
bstart startsrc 0 v = v(vbat)*(time < 220u ? 1 : 0)
rstart startsrc start_hv 1k
cstart start_hv 0 0.1p
vcore coresrc 0 pwl 0 0 110u 0 150u 1.2
rcore coresrc vref 100k
cvref vref 0 5p

vmeas vbat vbat_pre 0
xbias_startref vbat en ib_startref biasmirror scale=1
xbias_prereg vbat en ib_prereg biasmirror scale=2.5
xstartref vbat 0 start_hv pd_hv ib_startref vdiv rembar_startref
xprereg vbat_pre 0 vdiv vref start_hv pd_hv ib_prereg vreg vreg pass_gate drive_bound rembar_prereg
* core and ready detector, 4.8 uA at 1.75 V
rload vreg load 365k
vload load 0 0

* rail move time, with vdiv held 0.1 V below Vref so that the move is large
vmove_div move_div 0 dc 1.1
vmove_ref move_ref 0 dc 1.2
xbias_move vbat en ib_move biasmirror scale=2.5
xmove vbat 0 move_div move_ref start_hv pd_hv ib_move vreg_move vreg_move gate_move bound_move rembar_prereg
rload_move vreg_move 0 365k

* loop gain by Tian's method, broken between vreg_drive and vreg, and rail rejection
vloop_bat bat_loop 0 dc {vdd} ac 0
vloop_en en_loop 0 dc 1
vloop_start start_loop 0 dc 0
vloop_pd pd_loop 0 dc 0
vloop_div div_loop 0 dc 1.2
vloop_ref ref_loop 0 dc 1.2
xbias_loop bat_loop en_loop ib_loop biasmirror scale=2.5
xloop bat_loop 0 div_loop ref_loop start_loop pd_loop ib_loop drive_loop rail_loop gate_loop bound_loop rembar_prereg
vinj drive_loop rail_loop dc 0 ac 0
iinj 0 rail_loop dc 0 ac 0
rload_loop rail_loop 0 365k

* The xhigh_po voltage coefficient turns negative near 7 V/um, which gives false operating points with
* the divider at a kilovolt. The shunt conductance and source stepping keep the solver away from them.
* Gear integration, because trapezoidal ringing after the start_hv edge shows up as microamps of supply current.
.nodeset v(rail_loop)=1.75 v(drive_loop)=1.75 v(xloop.fb)=1.2 v(xloop.amp_out)=0.85
.option rshunt=1e11 gminsteps=0 method=gear

.control
save v(vreg) v(vdiv) v(vreg_move) i(vmeas) i(vload) v(xprereg.fb)
save v(rail_loop) v(drive_loop) v(bat_loop) i(vinj) v(xloop.fb)
save @m.xprereg.xmtailref.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xprereg.xmtaildiv.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xprereg.xmpass1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xprereg.xmreplica.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.2u 380u

meas tran vreg_peak_v max v(vreg) from=0 to=380u
meas tran vreg_startup_v find v(vreg) at=218u
meas tran vdiv_startup_v find v(vdiv) at=218u
meas tran vreg_ready_v find v(vreg) at=378u
meas tran vdiv_after_pd_v find v(vdiv) at=72u
meas tran vreg_after_pd_v find v(vreg) at=72u
meas tran t_rail when v(vreg)=1.5 cross=last
let t_rail_us = t_rail*1e6 - 72
print t_rail_us

* block current after ready, less the pass current that feeds the divider and the load
* The pass device is 20 equal fingers.
let ipass = 20 * @m.xprereg.xmpass1.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran ibat_block find i(vmeas) at=378u
meas tran ipass_ready find ipass at=378u
meas tran iload find i(vload) at=378u
meas tran vfb_ready find v(xprereg.fb) at=378u
let i_block_ua = ibat_block*1e6
let i_pass_ua = ipass_ready*1e6
let i_divider_ua = (vreg_ready_v - vfb_ready)/275.0e3*1e6
let i_amp_ua = i_block_ua - i_pass_ua
meas tran idiode_ready find @m.xprereg.xmreplica.msky130_fd_pr__pfet_g5v0d10v5[id] at=378u
let i_diode_ua = idiode_ready*1e6
print i_block_ua i_pass_ua i_divider_ua i_amp_ua i_diode_ua

* steering, 10 to 90 % of the tail current on the vref pair
let itail_ref = @m.xprereg.xmtailref.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail_div = @m.xprereg.xmtaildiv.msky130_fd_pr__nfet_g5v0d10v5[id]
let share = itail_ref/(itail_ref + itail_div + 1e-15)
meas tran t_share10 when share=0.1 cross=last
meas tran t_share90 when share=0.9 cross=last
let t_steer_us = (t_share90 - t_share10)*1e6
print t_steer_us

* rail move with vdiv 0.1 V low
meas tran vmove_from find v(vreg_move) at=218u
meas tran vmove_to find v(vreg_move) at=378u
let level10 = vmove_from + 0.1*(vmove_to - vmove_from)
let level90 = vmove_from + 0.9*(vmove_to - vmove_from)
meas tran t_move10 when v(vreg_move)=$&level10 cross=last
meas tran t_move90 when v(vreg_move)=$&level90 cross=last
let t_move_us = (t_move90 - t_move10)*1e6
let t_move_delay_us = t_move10*1e6 - 220
print t_move_us t_move_delay_us

* loop gain and rejection at the corner's battery, then at 2.1 V and 3.6 V
foreach vb 0 2.1 3.6
  if $vb = 0
    set tag = "corner"
  else
    alter vloop_bat dc = $vb
    set tag = "{$vb}v"
  end
  if $vb = 2.1
    set tag = "2v1"
  end
  if $vb = 3.6
    set tag = "3v6"
  end
  op
  let vreg_loop_v = v(rail_loop)
  let vfb_loop_v = v(xloop.fb)
  echo "vreg_loop_{$tag}_v = $&vreg_loop_v"
  alter vloop_bat ac = 0
  alter iinj ac = 0
  alter vinj ac = 1
  ac dec 20 10 100meg
  let tv = -v(drive_loop)/v(rail_loop)
  set voltplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 10 100meg
  let ti = -i(vinj)/(i(vinj)+1)
  * rail impedance with both loops closed; its peak near crossover grows well above 1/(2 pi f Crail) if the local loop rings
  let zrail = abs(v(rail_loop))
  meas ac zrail_10k find zrail at=1e4
  meas ac zrail_peak max zrail from=1e4 to=100e6
  let zrail_peak_kohm = zrail_peak/1e3
  let zrail_10k_kohm = zrail_10k/1e3
  echo "zrail_peak_{$tag}_kohm = $&zrail_peak_kohm"
  echo "zrail_10k_{$tag}_kohm = $&zrail_10k_kohm"
  let tloop = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf when tdb=0
  meas ac ph_ugf find tph when tdb=0
  meas ac loop_1k find tdb at=1e3
  let pm = 180 + ph_ugf
  let ugf_khz = ugf/1e3
  echo "pm_{$tag}_deg = $&pm"
  echo "ugf_{$tag}_khz = $&ugf_khz"
  echo "loop_1k_{$tag}_db = $&loop_1k"
  alter iinj ac = 0
  alter vloop_bat ac = 1
  ac dec 20 10 100meg
  let rail = db(v(rail_loop)/v(bat_loop))
  meas ac rail_1k find rail at=1e3
  meas ac rail_10m find rail at=1e7
  echo "rail_1k_{$tag}_db = $&rail_1k"
  echo "rail_10m_{$tag}_db = $&rail_10m"
  alter vloop_bat ac = 0
end
.endc
.end
