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
* 60 nA into a 1/20 diode leaves 0.2 V or more across the fold sources at every corner
xmcascn vcasc ib_prereg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmcascp vcasc vcasc vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42

* output cascode bias, 90 nA into two stacked 1/48 diodes
xmcascnp vcascn bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmcascnd1 vcascn vcascn cascn_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmcascnd2 cascn_mid vcascn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42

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
* The 45 nA tail keeps the input gm a tenth of the mirror diode's, whose pole with Cc must sit
* well above the crossover. Weak inversion leaves 0.15 V across the tails with 1.04 V in at slow_cold.
xmtaildiv com_div tail_div_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmindiv fold_diode vdiv com_div vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmfbdiv fold_out fb com_div vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmtailref com_ref tail_ref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xminref fold_diode vref_filt com_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmfbref fold_out fb com_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* folded cascode
* The mirror side's source is 2.5% larger, so the drive stays off while both pairs are starved.
xmfoldout fold_out bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmfolddiode fold_diode bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16.4 l=8 as=4.76 ad=4.76 ps=33.38 pd=33.38
xmcascout amp_out vcasc fold_out vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmcascdiode mirror vcasc fold_diode vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmncascout amp_out vcascn sink_out vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmloaddiode mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmloadout sink_out mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* compensation
* Cc from the pass drain into the mirror's diode splits the poles. The diode is referred to ground,
* so a battery step moves no charge through Cc, where a PMOS cascode's source would carry Cc times
* the step into amp_out. Cc sits on vreg_drive so the local loop stays closed when vreg_drive and
* vreg are opened.
xccomp vreg_drive mirror sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcamp amp_out vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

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
