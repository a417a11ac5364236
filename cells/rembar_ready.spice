* REMBAR ready detector: Vref threshold, kick and delay to the hand-over, regulation sense to ready
.subckt rembar_ready vreg vss vbat vref ib_ready pd_hv drive_bound kick handover ready_lv discharge

* threshold reference
* ib_ready flows through the resistor into the diode, so the threshold is Vgs plus a PTAT drop.
* The drop tracks the master bias resistor, so it carries no resistor corner.
* 3.7 Mohm sets 0.37 V of the 0.9 V threshold at 100 nA
xrth ib_ready nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
* four fingers, so one mirror finger copies a quarter
xmdiode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdiode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdiode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdiode4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hysteresis
* Once vref is above the threshold a fifth of ib_ready is diverted around the resistor,
* which lowers the threshold by about 100 mV.
* minimum size switch
xmhyssw ib_ready above hyssrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* one finger, 20 nA
xmhys hyssrc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparator, output high while vref is below the threshold
* one finger, 20 to 25 nA
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* W/L 1/4 gives the pair a large Vgs, so the low output sits near 0.3 V
xminth loadg ib_ready tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xminref below vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* low-Vt load keeps the pair in saturation on a 1.5 V rail at -40 C
xmload loadg loadg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmloadout below loadg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage
* The current-source pull-down makes "above" low by default, so a weak or rising vreg
* never reads as vref above the threshold.
* W/L 2 beats the sink with 1 V of drive, and standard Vt keeps it off at 125 C
xmgain above below vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one finger, 20 nA
xmgainsink above nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum-size logic
xmabovep above_n above vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmaboven above_n above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* kick while vref is below the threshold
* The switch sits under the sink, so its gate edge at the threshold reaches only kicksrc.
* On the core's kick node it stepped the top of a string of short xhigh_po units, which
* ngspice then solved with the units' far end at kilovolts.
* two fingers, 50 nA
xmkick1 kick nbias kicksrc vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmkick2 kick nbias kicksrc vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum size switch
xmkicksw kicksrc above_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* delay charge current
* one finger, 20 nA into the mirror
xmdlysink dlyref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum size switch
xmdlysw dlyg arm dlyref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 2:1 mirror, 10 nA into the capacitor
xmdlydiode1 dlyg dlyg vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdlydiode2 dlyg dlyg vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdlysrc dly dlyg vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* delay capacitor and its resets
* 90 um2 for 40 us with 10 nA up to the Schmitt threshold near vreg minus 0.9 V
xcdly vss dly vss vss sky130_fd_pr__nfet_01v8 w=12 l=7.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
* minimum size, discharges 0.5 pF in well under 1 us
xmdlyrst dly arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdlypd dly pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Schmitt trigger
* The pull-down is starved to one finger, which limits the crowbar current of the slow input
* and sets the rising threshold where the PMOS stack falls below 20 nA.
* minimum width, L=1 for a weak stack
xmschp1 schp dly vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmschp2 sch dly schp vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmschpfb vss sch schp vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmschn sch dly schs vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* one finger, 20 nA
xmschsink schs nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* hand-over output, minimum-size logic
xmoutp handover sch vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmoutn handover sch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmhandnp handover_n handover vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmhandnn handover_n handover vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* rail divider, 29 units of 1.6 Mohm, 40 nA
* rail_good sits 21 units up, so the rail reads good above 1.381 Vref, 5% under its set point.
* rail_lost sits 16 units up against the lowered threshold near 0.8 V, about 1.45 V of rail.
xrrail1 vreg rail_a vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail2 rail_a rail_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail3 rail_b rail_c vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail4 rail_c rail_d vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail5 rail_d rail_e vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail6 rail_e rail_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail7 rail_f rail_g vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail8 rail_g rail_good vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail9 rail_good rail_h vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail10 rail_h rail_i vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail11 rail_i rail_j vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail12 rail_j rail_k vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
xrrail13 rail_k rail_lost vss sky130_fd_pr__res_xhigh_po w=0.35 l=217
* the lower 16 units as one length
xrrail14 rail_lost vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=3472

* battery divider, 13/20 of the battery from 2.2 Mohm units, 75 nA at 3.3 V
* The battery reads low under Vref / 0.65, 1.9 V.
xmbatsw battery_feed pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbattop battery_feed battery_tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=2100
xrbatbot battery_tap vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=3900

* rail good: rail_good above vref
xmgdtail gd_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmgdref gd_load vref gd_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmgdtap gd_out rail_good gd_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmgdload gd_load gd_load vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmgdloadout gd_out gd_load vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmgdgain rail_in_band gd_out vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmgdsink rail_in_band nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* rail present: rail_lost above the threshold reference
xmrltail rl_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrlref rl_load ib_ready rl_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrltap rl_out rail_lost rl_tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrlload rl_load rl_load vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrlloadout rl_out rl_load vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrlgain rail_ok rl_out vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrlsink rail_ok nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* battery low: vref above battery_tap
* The tap reaches 2.3 V at 3.6 V, so the pair is of 5 V devices. The tail node stays
* under 1.6 V, which the 1.8 V sink takes. A low battery is the rising edge, which the gain
* device drives, and it clears ready directly, without the deglitch.
xmbttail1 bt_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbttail2 bt_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbttap bt_load battery_tap bt_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbtref bt_out vref bt_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbtload bt_load bt_load vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbtloadout bt_out bt_load vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbtgain battery_low bt_out vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbtsink battery_low nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbtinvp battery_ok battery_low vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmbtinvn battery_ok battery_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* drive at its bound
* One sink finger through a 1:1 PMOS mirror pulls drive_bound up, against the pre-regulator's
* sense, which holds it low until the pass device's drive reaches its bound.
xmboundsink bound_mirror nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbounddiode bound_mirror bound_mirror vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmboundsrc drive_bound bound_mirror vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmfreep drive_free drive_bound vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmfreen drive_free drive_bound vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* arming: the delay runs only with vref above threshold, the rail present and the battery in range
xmoknap1 ok_n rail_ok vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmoknap2 ok_n battery_ok vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmoknan1 ok_n rail_ok ok_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmoknan2 ok_mid battery_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmokp ok ok_n vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmokn ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmarmnap1 arm_n above vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmarmnap2 arm_n ok vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmarmnan1 arm_n above arm_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmarmnan2 arm_mid ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmarmp arm arm_n vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmarmn arm arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* soft-start reset
* A rail or battery lost under the hand-over discharges vdiv until the hand-over falls,
* which takes well under 1 us.
xmdisp1 discharge handover_n dis_mid vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmdisp2 dis_mid ok vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmdisn1 discharge handover_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdisn2 discharge ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* regulated: rail in band, drive under its bound, after the hand-over
xmregnap1 regulated_n rail_in_band vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmregnap2 regulated_n drive_free vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmregnap3 regulated_n handover vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmregnan1 regulated_n rail_in_band reg_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmregnan2 reg_mid1 drive_free reg_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmregnan3 reg_mid2 handover vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* deglitch
* held is charged within about 1 us while regulated, through a weak switch so that the rail
* feels no step, and a starved stack of four fingers drains it over about 25 us once
* regulation is lost. It is cleared at once without the hand-over.
xmheldup held regulated_n vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmheldsink1 held nbias held_a vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmheldsink2 held_a nbias held_b vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmheldsink3 held_b nbias held_c vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmheldsink4 held_c nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmheldclr held handover_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcheld vss held vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ready output
* The first inverter is long, which limits its crowbar current while held falls slowly.
xmheldnp held_n held vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmheldnn held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrdyp1 ready_lv held_n rdy_mid1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmrdyp2 rdy_mid1 handover_n rdy_mid2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmrdyp3 rdy_mid2 battery_low vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmrdyn1 ready_lv held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrdyn2 ready_lv handover_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrdyn3 ready_lv battery_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends rembar_ready
