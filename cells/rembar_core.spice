* Bandgap core: 1:8 pnp branches, lvt pmos error amplifier, nmos output stage with pmos pull-up
* Every device whose current matters is written as the separate fingers that the layout extracts.
.subckt rembar_core vreg vss ib_core kick vref_drive vref

* bias
xmb0 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units take ib_core
xmb2 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1 pbias ib_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one unit, half of ib_core for the pmos reference
xmp0 pbias pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one 8 um finger, narrower fingers lose ratio
xmp1_1 tail pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 4 fingers, 500 nA tail
xmp1_2 tail pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp1_3 tail pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp1_4 tail pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_1 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 44 fingers, 5.5 uA, both branches and 1 uA load at slow_cold with the resistors' own coefficient
xmp2_2 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_3 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_4 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_5 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_6 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_7 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_8 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_9 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_10 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_11 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_12 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_13 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_14 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_15 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_16 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_17 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_18 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_19 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_20 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_21 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_22 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_23 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_24 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_25 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_26 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_27 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_28 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_29 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_30 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_31 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_32 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_33 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_34 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_35 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_36 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_37 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_38 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_39 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_40 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_41 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_42 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_43 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2_44 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input pair, n-well on the common source
xm1_1 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 1800 um2 a side for 0.36 mV pair sigma, w/l 8 lifts the tail when hot
xm1_2 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_3 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_4 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_5 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_6 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_7 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_8 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_9 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_10 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_11 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1_12 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_1 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_2 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_3 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_4 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_5 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_6 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_7 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_8 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_9 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_10 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_11 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2_12 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* mirror load
xm3_1 fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 576 um2, weak inversion keeps the pair's drains low when hot
xm3_2 fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3_3 fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3_4 fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3_5 fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3_6 fold fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4_1 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4_2 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4_3 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4_4 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4_5 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4_6 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58

* output stage
xm5_1 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ near the mirror's current density at 2 to 4 uA, small gate for the second pole
xm5_2 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5_3 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5_4 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5_5 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5_6 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5_7 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm5_8 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcc vref_drive stage1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF Miller
xcd vref vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF decoupling

* pnp branches
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, centre of the 3x3 array
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units for ln(8) of dVEB
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* resistor strings from one 10.7 kohm unit (w 1.41, l 7.25)
* The kick port is the top of R3. A current sunk there pulls the pair's kick-side gate
* below Q1's emitter, which turns the output stage off and lets the pull-up raise vref.
* Its offset in normal operation goes through resistors only, so it does not track the rail.
* K = 103/10 sits between the best K of the kit's resistor as ngspice runs it and that of
* the resistor with its temperature coefficient, about 0.2 apart.
xr1_1 vref r1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25 $ 103 units, K = 103/10
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_24 r1_23 r1_24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_25 r1_24 r1_25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_26 r1_25 r1_26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_27 r1_26 r1_27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_28 r1_27 r1_28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_29 r1_28 r1_29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_30 r1_29 r1_30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_31 r1_30 r1_31 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_32 r1_31 r1_32 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_33 r1_32 r1_33 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_34 r1_33 r1_34 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_35 r1_34 r1_35 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_36 r1_35 r1_36 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_37 r1_36 r1_37 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_38 r1_37 r1_38 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_39 r1_38 r1_39 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_40 r1_39 r1_40 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_41 r1_40 r1_41 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_42 r1_41 r1_42 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_43 r1_42 r1_43 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_44 r1_43 r1_44 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_45 r1_44 r1_45 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_46 r1_45 r1_46 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_47 r1_46 r1_47 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_48 r1_47 r1_48 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_49 r1_48 r1_49 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_50 r1_49 r1_50 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_51 r1_50 r1_51 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_52 r1_51 r1_52 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_53 r1_52 r1_53 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_54 r1_53 r1_54 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_55 r1_54 r1_55 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_56 r1_55 r1_56 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_57 r1_56 r1_57 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_58 r1_57 r1_58 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_59 r1_58 r1_59 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_60 r1_59 r1_60 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_61 r1_60 r1_61 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_62 r1_61 r1_62 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_63 r1_62 r1_63 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_64 r1_63 r1_64 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_65 r1_64 r1_65 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_66 r1_65 r1_66 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_67 r1_66 r1_67 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_68 r1_67 r1_68 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_69 r1_68 r1_69 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_70 r1_69 r1_70 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_71 r1_70 r1_71 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_72 r1_71 r1_72 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_73 r1_72 r1_73 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_74 r1_73 r1_74 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_75 r1_74 r1_75 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_76 r1_75 r1_76 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_77 r1_76 r1_77 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_78 r1_77 r1_78 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_79 r1_78 r1_79 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_80 r1_79 r1_80 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_81 r1_80 r1_81 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_82 r1_81 r1_82 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_83 r1_82 r1_83 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_84 r1_83 r1_84 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_85 r1_84 r1_85 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_86 r1_85 r1_86 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_87 r1_86 r1_87 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_88 r1_87 r1_88 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_89 r1_88 r1_89 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_90 r1_89 r1_90 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_91 r1_90 r1_91 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_92 r1_91 r1_92 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_93 r1_92 r1_93 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_94 r1_93 r1_94 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_95 r1_94 r1_95 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_96 r1_95 r1_96 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_97 r1_96 r1_97 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_98 r1_97 r1_98 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_99 r1_98 r1_99 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_100 r1_99 r1_100 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_101 r1_100 r1_101 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_102 r1_101 r1_102 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr1_103 r1_102 ea vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_1 vref r2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25 $ 103 units, equal to R1
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_32 r2_31 r2_32 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_33 r2_32 r2_33 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_34 r2_33 r2_34 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_35 r2_34 r2_35 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_36 r2_35 r2_36 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_37 r2_36 r2_37 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_38 r2_37 r2_38 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_39 r2_38 r2_39 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_40 r2_39 r2_40 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_41 r2_40 r2_41 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_42 r2_41 r2_42 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_43 r2_42 r2_43 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_44 r2_43 r2_44 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_45 r2_44 r2_45 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_46 r2_45 r2_46 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_47 r2_46 r2_47 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_48 r2_47 r2_48 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_49 r2_48 r2_49 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_50 r2_49 r2_50 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_51 r2_50 r2_51 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_52 r2_51 r2_52 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_53 r2_52 r2_53 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_54 r2_53 r2_54 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_55 r2_54 r2_55 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_56 r2_55 r2_56 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_57 r2_56 r2_57 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_58 r2_57 r2_58 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_59 r2_58 r2_59 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_60 r2_59 r2_60 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_61 r2_60 r2_61 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_62 r2_61 r2_62 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_63 r2_62 r2_63 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_64 r2_63 r2_64 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_65 r2_64 r2_65 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_66 r2_65 r2_66 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_67 r2_66 r2_67 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_68 r2_67 r2_68 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_69 r2_68 r2_69 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_70 r2_69 r2_70 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_71 r2_70 r2_71 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_72 r2_71 r2_72 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_73 r2_72 r2_73 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_74 r2_73 r2_74 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_75 r2_74 r2_75 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_76 r2_75 r2_76 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_77 r2_76 r2_77 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_78 r2_77 r2_78 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_79 r2_78 r2_79 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_80 r2_79 r2_80 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_81 r2_80 r2_81 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_82 r2_81 r2_82 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_83 r2_82 r2_83 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_84 r2_83 r2_84 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_85 r2_84 r2_85 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_86 r2_85 r2_86 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_87 r2_86 r2_87 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_88 r2_87 r2_88 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_89 r2_88 r2_89 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_90 r2_89 r2_90 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_91 r2_90 r2_91 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_92 r2_91 r2_92 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_93 r2_92 r2_93 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_94 r2_93 r2_94 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_95 r2_94 r2_95 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_96 r2_95 r2_96 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_97 r2_96 r2_97 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_98 r2_97 r2_98 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_99 r2_98 r2_99 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_100 r2_99 r2_100 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_101 r2_100 r2_101 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_102 r2_101 r2_102 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr2_103 r2_102 kick vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_1 kick r3_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25 $ 10 units, K steps of 1/10
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_8 r3_7 r3_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_9 r3_8 r3_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25
xr3_10 r3_9 e2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.25

.ends rembar_core
