* Start-up reference: battery divider clamped at one VEB plus a PTAT drop, RC filtered into vdiv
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
* The string is opened at its low end, where the switch has overdrive above the 0.75 V emitter
* at slow_cold with a 2.1 V battery.
xmstring string start_hv emitter vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqknee vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* divider enable, off after ready and in power-down
* Two L=1 switches in series keep the leakage into divider_top small at 125 C.
xmtoppd divider_feed pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtopen divider_top start_b divider_feed vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* divider, 3/5 of the battery from 1.6 Mohm units
* The tap sits above the knee even at 2.1 V, so the shunt always carries some 20 nA and the
* clamp loop keeps its phase margin over the whole battery range.
xrtop1 divider_top top_a vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrtop2 top_a top_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrtop3 top_b top_c vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrtop4 top_c divider_tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrbot1 divider_tap bot_a vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrbot2 bot_a bot_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrbot3 bot_b bot_c vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrbot4 bot_c bot_d vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrbot5 bot_d bot_e vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrbot6 bot_e divider_bottom vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
* Opening the divider at both ends leaves it floating at vdiv, so divider_top settles on the tap.
xmbot divider_bottom start_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* clamp amplifier
* The tail and the load are both cut at ready, which leaves clamp_gate floating where it was.
xmtail tail_drain bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtailsw clamp_tail start_hv tail_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpairtap load_gate divider_tap clamp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpairknee clamp_gate knee clamp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmloaddiode load_gate load_gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmloadout clamp_gate load_gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmloadoff load_gate start_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmgatepd clamp_gate pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* shunt on the tap
* After ready the shunt's source is opened and its gate is left alone. Pulling the gate down
* instead would kick the tap, and with it vdiv, through the compensation capacitor.
* W/L of 1/4 keeps the shunt below 10 nA at 125 C when the amplifier sits at its low limit
xmshunt divider_tap clamp_gate shunt_source vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmshuntsw shunt_source start_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Miller capacitor, 0.1 pF. The 4 Mohm in series moves its right-half-plane zero into the left
* half plane, which the loop needs near 2.1 V, where the shunt's current and gm are lowest.
xccomp clamp_gate comp_mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrzero comp_mid divider_tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=542

* filter
* 14 Mohm with 1.39 pF, 20 us at typical. The clamped tap is a low-impedance source.
xrfilter divider_tap vdiv vss sky130_fd_pr__res_xhigh_po w=0.35 l=1898
xcfilter vdiv vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2

* power-down discharge
* 0.1 us discharge at W/L 0.42/4, with little leakage while vdiv holds
xmdistap divider_tap pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmdisvdiv vdiv pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends rembar_startref
