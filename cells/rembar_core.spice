* Bandgap core: 1:8 pnp branches, lvt pmos error amplifier, nmos output stage with pmos pull-up
.subckt rembar_core vreg vss ib_core kick vref_drive vref

* bias
xmb0 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units take ib_core
xmb2 ib_core ib_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1 pbias ib_core vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one unit, half of ib_core for the pmos reference
xmp0 pbias pbias vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one 8 um finger, narrower fingers lose ratio
xmp1 tail pbias vreg vreg sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ 4 fingers, 500 nA tail
xmp2 vref_drive pbias vreg vreg sky130_fd_pr__pfet_01v8 w=288 l=2 nf=36 as=83.52 ad=83.52 ps=576.6 pd=576.6 $ 36 fingers, 4.5 uA, both branches and 1 uA load at slow_cold with 50% spare

* input pair, n-well on the common source
xm1 fold kick tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=15 nf=12 as=34.8 ad=34.8 ps=240.6 pd=240.6 $ 1800 um2 a side for 0.36 mV pair sigma, w/l 8 lifts the tail when hot
xm2 stage1 ea tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=15 nf=12 as=34.8 ad=34.8 ps=240.6 pd=240.6 $ 1800 um2 a side for 0.36 mV pair sigma, w/l 8 lifts the tail when hot

* mirror load
xm3 fold fold vss vss sky130_fd_pr__nfet_01v8 w=48 l=12 nf=6 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ 576 um2, weak inversion keeps the pair's drains low when hot
xm4 stage1 fold vss vss sky130_fd_pr__nfet_01v8 w=48 l=12 nf=6 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ 576 um2, weak inversion keeps the pair's drains low when hot

* output stage
xm5 vref_drive stage1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 as=18.56 ad=18.56 ps=128.6 pd=128.6 $ near the mirror's current density at 2 to 4 uA, small gate for the second pole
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

* resistor strings from one 21.5 kohm unit (w 1.41, l 14.5)
* The kick port is the top of R3. A current sunk there pulls the pair's kick-side gate
* below Q1's emitter, which turns the output stage off and lets the pull-up raise vref.
* Its offset in normal operation goes through resistors only, so it does not track the rail.
xr1_1 vref r1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5 $ 52 units, K = 52/5
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_24 r1_23 r1_24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_25 r1_24 r1_25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_26 r1_25 r1_26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_27 r1_26 r1_27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_28 r1_27 r1_28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_29 r1_28 r1_29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_30 r1_29 r1_30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_31 r1_30 r1_31 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_32 r1_31 r1_32 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_33 r1_32 r1_33 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_34 r1_33 r1_34 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_35 r1_34 r1_35 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_36 r1_35 r1_36 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_37 r1_36 r1_37 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_38 r1_37 r1_38 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_39 r1_38 r1_39 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_40 r1_39 r1_40 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_41 r1_40 r1_41 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_42 r1_41 r1_42 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_43 r1_42 r1_43 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_44 r1_43 r1_44 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_45 r1_44 r1_45 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_46 r1_45 r1_46 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_47 r1_46 r1_47 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_48 r1_47 r1_48 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_49 r1_48 r1_49 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_50 r1_49 r1_50 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_51 r1_50 r1_51 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr1_52 r1_51 ea vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_1 vref r2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5 $ 52 units, equal to R1
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_32 r2_31 r2_32 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_33 r2_32 r2_33 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_34 r2_33 r2_34 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_35 r2_34 r2_35 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_36 r2_35 r2_36 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_37 r2_36 r2_37 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_38 r2_37 r2_38 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_39 r2_38 r2_39 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_40 r2_39 r2_40 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_41 r2_40 r2_41 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_42 r2_41 r2_42 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_43 r2_42 r2_43 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_44 r2_43 r2_44 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_45 r2_44 r2_45 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_46 r2_45 r2_46 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_47 r2_46 r2_47 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_48 r2_47 r2_48 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_49 r2_48 r2_49 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_50 r2_49 r2_50 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_51 r2_50 r2_51 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr2_52 r2_51 kick vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr3_1 kick r3_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5 $ 5 units, K steps of 1/5
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xr3_5 r3_4 e2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5

.ends rembar_core
