* Pre-regulator: folded-cascode error amplifier with steered input pairs, bounded drive and a mirrored PMOS pass device
.subckt rembar_prereg vbat vss vdiv vref start_hv pd_hv ib_prereg vreg_drive vreg gate drive_bound

* control inverters
xmpdinvp pd_b pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpdinvn pd_b pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias
xmbias ib_prereg ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbiasn bias_p ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbiasp bias_p bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbiasoffn ib_prereg pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbiasoffp bias_p pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode bias
* 60 nA into a 1/20 diode over 3.3 Mohm leaves 0.34 V or more across the fold stacks at every corner
xmcascn vcasc ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmcascp vcasc vcasc cascp_src vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrcascp vbat cascp_src vss sky130_fd_pr__res_xhigh_po w=0.35 l=467

* output cascode bias, 90 nA into two stacked 1/29 diodes
* This sits between the mirror's headroom at slow_cold and the output cascode's at fast_hot.
xmcascnp vcascn bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmcascnd1 vcascn vcascn cascn_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 as=0.203 ad=0.203 ps=1.98 pd=1.98
xmcascnd2 cascn_mid vcascn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 as=0.203 ad=0.203 ps=1.98 pd=1.98

* steering threshold
* 45 nA PTAT into 10 Mohm gives 0.45 V, low enough for the steering pair's headroom at 2.1 V
xmthrp vthr bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrthr vthr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1385

* steering ramp
* About 4 nA into 0.5 pF ramps at 8 mV/us, so the steering takes some 60 us and the rail moves slowly.
xmrampsrc1 ramp_a bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmrampsrc2 ramp_b bias_p ramp_a vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmrampsrc3 ramp_top bias_p ramp_b vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmrampsw ramp start_hv ramp_top vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmramprst ramp start_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmramppd ramp pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* steering pair
xmsteer steer_tail bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 50 nA tail; 2.2 Mohm degeneration widens the fade to about 0.1 V of ramp
xrsteerdiv steer_tail steer_div vss sky130_fd_pr__res_xhigh_po w=0.35 l=298
xrsteerref steer_tail steer_ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=298
xmsteerdiv tail_div_g ramp steer_div steer_div sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmsteerref tail_ref_g vthr steer_ref steer_ref sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmtaildivd tail_div_g tail_div_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmtailrefd tail_ref_g tail_ref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* vref filter
* 10 Mohm with 1.5 pF, corner near 10 kHz
xrvref vref vref_filt vss sky130_fd_pr__res_xhigh_po w=0.35 l=1356
xcvref vref_filt vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* input pairs
* The 70 nA tail runs the pairs in weak inversion, which leaves 0.23 V across the tails with
* 1.04 V in at slow_cold.
xmtaildiv com_div tail_div_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmindiv fold_diode vdiv com_div vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmfbdiv fold_out fb com_div vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmtailref com_ref tail_ref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
xminref fold_diode vref_filt com_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmfbref fold_out fb com_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58

* folded cascode
* The fold sources carry 220 nA, well above the tail, so that the mirror's cascode stays fast.
* Their gm against the pairs' sets much of the offset, so they are 80 um long stacks in strong
* inversion with a diode of their own rather than copies of bias_p.
xmfoldbiasn bias_fold ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmfoldbias4 bias_fold bias_fold fold_bias_c vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldbias3 fold_bias_c bias_fold fold_bias_b vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldbias2 fold_bias_b bias_fold fold_bias_a vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldbias1 fold_bias_a bias_fold vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldbiasoff bias_fold pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfoldout4 fold_out bias_fold fold_out_c vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldout3 fold_out_c bias_fold fold_out_b vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldout2 fold_out_b bias_fold fold_out_a vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfoldout1 fold_out_a bias_fold vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfolddiode4 fold_diode bias_fold fold_diode_c vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfolddiode3 fold_diode_c bias_fold fold_diode_b vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfolddiode2 fold_diode_b bias_fold fold_diode_a vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmfolddiode1 fold_diode_a bias_fold vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmcascout amp_out vcasc fold_out vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmcascdiode mirror vcasc fold_diode vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58

* NMOS mirror
* Cc enters at the cascode's source, whose own mismatch does not matter. The 1.1 Mohm under each
* mirror device cuts its gm, and so its share of the offset, by about four. More degeneration or
* larger devices slow the gate node and make the rail ring.
xmloadcasc mirror vcascn mirror_low vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmloaddiode mirror_low mirror load_diode_src vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrloaddiode load_diode_src vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=740
xmncascout amp_out vcascn sink_out vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmloadout sink_out mirror load_out_src vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrloadout load_out_src vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=740

* start-up skew
* While start_hv is high, about 4 nA drawn from fold_out holds the drive off as long as both pairs
* are starved. It ends at the hand-over, so it adds nothing to the offset after ready.
xmskewsw fold_out start_hv skew_sw vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmskew1 skew_sw ib_prereg skew_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmskew2 skew_1 ib_prereg skew_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmskew3 skew_2 ib_prereg skew_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmskew4 skew_3 ib_prereg skew_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmskew5 skew_4 ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* compensation
* Cc from the pass drain into the mirror's cascode source splits the poles. That node is referred
* to ground, so a battery step moves no charge through Cc, where a PMOS cascode's source would carry
* Cc times the step into amp_out. Cc sits on vreg_drive so the local loop stays closed when vreg_drive
* and vreg are opened. Cc and C_amp grow with the input gm, which keeps the crossover and the local
* loop where they were.
xccomp vreg_drive mirror_low sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcamp amp_out vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* bounded drive
* amp_out is referred to ground, so a battery step leaves the drive current alone. The limiter
* saturates at 1.5 uA, which caps the pass device at 20 times that.
xmdrive gate amp_out drive_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmlim1 drive_lim ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmlim2 drive_lim ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmlim3 drive_lim ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmlim4 drive_lim ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmlim5 drive_lim ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmlim6 drive_lim ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bound flag
* drive_lim sits within some 20 mV of ground while the limiter is in triode, and rises once the
* drive reaches its bound. The sense device's gate is held one diode drop up, so it sinks the
* ready detector's pull-up on drive_bound until drive_lim rises about 0.1 V, and it is off, with
* the limiter's whole current left to the drive, at the bound itself.
xmboundsrc bound_ref bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmboundref bound_ref bound_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbound1 drive_bound bound_ref drive_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbound2 drive_bound bound_ref drive_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbound3 drive_bound bound_ref drive_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbound4 drive_bound bound_ref drive_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pass mirror
* The gate sits one diode drop under the battery and follows it at low impedance.
xmreplica gate gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass1 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass2 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass3 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass4 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass5 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass6 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass7 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass8 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass9 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass10 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass11 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass12 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass13 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass14 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass15 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass16 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass17 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass18 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass19 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpass20 vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xcrail vreg_drive vss sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5
* about 20 pF of thin-oxide gate under the rail, which stays below 1.95 V
xcmos1 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos2 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos3 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos4 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos5 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos6 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos7 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos8 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos9 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos10 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos11 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcmos12 vss vreg_drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58

* feedback divider, 1.458 and 2 uA
xrfbtop vreg fb vss sky130_fd_pr__res_xhigh_po w=1.41 l=186
xrfbbot fb vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=406

* power-down
* amp_out is cleared as well, because C_amp would otherwise hold the last drive through power-down
* and hand it to the pass device at the release, ahead of the soft start.
xmgateoff gate pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmampoff amp_out pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmraildis vreg_drive pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends rembar_prereg
