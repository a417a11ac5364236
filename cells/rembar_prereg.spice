* Pre-regulator: folded-cascode error amplifier with steered input pairs and a PMOS pass device
.subckt rembar_prereg vbat vss vdiv vref start_hv pd_hv ib_prereg vreg_drive vreg gate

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
xmsteer steer_tail bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 2.2 Mohm degeneration widens the fade to about 0.2 V of ramp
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
* 90 nA tail keeps the input gm well under the cascode gm, which the current buffer needs.
* Weak inversion leaves 0.15 V across the tails with 1.04 V in at slow_cold.
xmtaildiv com_div tail_div_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmindiv fold_out vdiv com_div vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmfbdiv fold_diode fb com_div vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmtailref com_ref tail_ref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xminref fold_out vref_filt com_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmfbref fold_diode fb com_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* folded cascode
* The output side's source is 2.5% larger, so the pass device stays off while both pairs are starved.
xmfoldout fold_out bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8.2 l=8 as=2.38 ad=2.38 ps=16.98 pd=16.98
xmfolddiode fold_diode bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmcascout gate vcasc fold_out vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmcascdiode mirror vcasc fold_diode vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmloaddiode mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmloadout gate mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* compensation
* Cc from the pass drain into the cascode source splits the poles without letting the gate follow the rail.
* It sits on vreg_drive so the local loop stays closed when vreg_drive and vreg are opened.
xccomp vreg_drive fold_out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* gate to battery cap holds the pass device as a current source above the loop bandwidth
xcgate gate vbat sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* pass device and rail
* moderate inversion at 7 uA, saturated with 0.35 V dropout
xmpass vreg_drive gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcrail vreg_drive vss sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5

* feedback divider, 1.458 and 2 uA
xrfbtop vreg fb vss sky130_fd_pr__res_xhigh_po w=1.41 l=186
xrfbbot fb vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=406

* power-down
xmgateoff gate pd_b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmraildis vreg_drive pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends rembar_prereg
