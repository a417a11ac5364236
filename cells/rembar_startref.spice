* Start-up reference: one VEB plus a PTAT drop, RC filtered, for the pre-regulator's start-up input
.subckt rembar_startref vbat vss start_hv pd_hv ib_startref vdiv

* start_hv inverter
xminvp start_b start_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xminvn start_b start_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias input, opened after ready so the master bias branch draws nothing here
xmin ib_startref start_hv bias_n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdn bias_n bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 64 um2 mirror devices for about 2% current sigma
xmcopy bias_p bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmoffn1 bias_n start_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmoffn2 bias_n pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PTAT source into the knee
xmdp bias_p bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 16 um channel keeps the knee within 30 mV over a 2.1 to 3.6 V battery
xmsrc knee bias_p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmoffp bias_p start_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* knee string
* 5.8 Mohm, 0.58 V of PTAT drop at 100 nA cancels the VEB slope
xrknee knee string vss sky130_fd_pr__res_xhigh_po w=0.35 l=787
* The string is opened at its low end, where the switch sees 0.6 V and has overdrive at every corner.
* The knee then floats and vdiv holds while the pre-regulator steers over to vref. The switch is kept
* at W/L 2 so its leakage at 125 C droops vdiv by less than 20 mV in 100 us.
xmstring string start_hv emitter vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqknee vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* filter
* 7.2 Mohm plus the 6 Mohm of the knee string, with 1.5 pF, for a 20 us time constant
xrfilter knee vdiv vss sky130_fd_pr__res_xhigh_po w=0.35 l=976
xcfilter vdiv vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* power-down discharge
* 0.1 us discharge of the filter, with little leakage while vdiv holds
xmdisknee knee pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmdisvdiv vdiv pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends rembar_startref
