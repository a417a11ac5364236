* REMBAR master bias: weak-inversion beta multiplier with a self-quenching start-up
.subckt rembar_bias vbat vss pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels

* beta multiplier, 45 nA a branch at 27 C
* mn2 is eight units of mn1 for a ratio of 8, about 117 mV of n*Vt*ln(8) at 27 C
xmn1_0 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_0 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_1 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_2 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_3 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_4 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_5 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_6 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_7 ndrain nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* trimmed on the bias bench for 240 nA at ib_core
xrdeg nsrc vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=212
* The cascode keeps the drain capacitance of mn2 off pbias. ncas is two gate-source drops above
* ground, which leaves mp1 and its cascode 0.19 V at slow_cold and 2.1 V.
xmc1 ncas ncas nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc2 pbias ncas ndrain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* L=8 units: the W=1 L=4 bin shows 14 % impact-ionization current at 125 C with 3 V across
xmp1_0 p1mid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp1c ncas pcas p1mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp2_0 pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PMOS cascode gate
* The narrow diode runs near strong inversion, so every unit under a cascode keeps 0.13 to 0.34 V
* across it (slow_cold to fast_hot) whatever the battery, and the mirror ratio no longer moves with it.
xmpcsink pcas nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpcas pcas pcas vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42

* start-up
* mst injects into ncas until the sense copy pulls its gate to vbat. The sense copy has its own
* cascode, so it reports current only once pcas has formed.
xmsw nsw pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmst ncas nsense nsw vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmsense0 sensemid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsense1 sensemid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmsensec nsense pcas sensemid vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 36 fF holds nsense low against coupling from a 10 us battery ramp
xcsense nsense vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* While nsense is low a copy of mn1 pulls pbias down, so the gate capacitance to vbat is
* charged at the injected current rather than the branch current. It is cut when nsense rises.
xmkinvp kickg nsense vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmkinvn kickg nsense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmkick pbias nbias kmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmkicksw kmid kickg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* power-down
* nsense is discharged so that the bias restarts when pd_hv falls.
xmpdinvp pd_n pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdinvn pd_n pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdpbias pbias pd_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdpcas pcas pd_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdsense nsense pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdcas ncas pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdbias nbias pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* outputs
* five units, 250 nA
xmprereg0 preregmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmprereg1 preregmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmprereg2 preregmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmprereg3 preregmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmprereg4 preregmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpreregc ib_prereg pcas preregmid vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* five units, 250 nA
xmcore0 coremid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcore1 coremid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcore2 coremid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcore3 coremid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcore4 coremid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcorec ib_core pcas coremid vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* two units, 100 nA
xmready0 readymid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmready1 readymid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmreadyc ib_ready pcas readymid vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* two units, 100 nA
xmstartref0 startrefmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmstartref1 startrefmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmstartrefc ib_startref pcas startrefmid vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one unit, 50 nA
xmlevels0 levelsmid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmlevelsc ib_levels pcas levelsmid vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* battery-side capacitance
* Gate capacitance of 5 V PMOS with source, drain and well on vbat. pbias and pcas must follow a
* 1 us battery edge, and their only paths are weak-inversion diodes.
xcbias vbat pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.80 ad=5.80 ps=40.58 pd=40.58
xccas vbat pcas vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 as=5.80 ad=5.80 ps=40.58 pd=40.58
* holds ncas against the drain junctions of mp1c and mst, which couple the battery edge into it
xcncas vss ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 as=2.90 ad=2.90 ps=20.58 pd=20.58
.ends rembar_bias
