* REMBAR master bias: weak-inversion beta multiplier with a self-quenching start-up
.subckt rembar_bias vbat vss pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels

* beta multiplier, 46 nA a branch at 27 C
* W/L 2 keeps mn1 in weak inversion up to the fast_hot current
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* eight fingers of mn1 for a ratio of 8, about 117 mV of n*Vt*ln(8) at 27 C
xmn2 pbias nbias nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
* 1.8 Mohm with 117 mV, trimmed on the bias bench for 250 nA at ib_core
xrdeg nsrc vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=245
* L=8 unit: the W=1 L=4 bin shows 14 % impact-ionization current at 125 C with 3 V across
xmp1 nbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* unit, same as every output finger
xmp2 pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* start-up
* mst injects into nbias until the sense copy pulls its gate to vbat. After that it carries
* only leakage, and nothing else of the start-up draws current.
* minimum size, a series switch only
xmsw nsw pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* long and narrow to hold the injected current near 1 uA
xmst nbias nsense nsw vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* two units, charges nsense to vbat within 2 us of the bias flowing
xmsense nsense pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 36 fF holds nsense low against coupling from a 10 us battery ramp
xcsense nsense vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* power-down
* nsense is discharged so that the bias restarts when pd_hv falls.
* minimum-size logic, no static current on full-swing pd_hv
xmpdinvp pd_n pd_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdinvn pd_n pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum size switches, each only holds a gate node
xmpdpbias pbias pd_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdsense nsense pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmpdbias nbias pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* outputs
* five units, 250 nA
xmoprereg ib_prereg pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 nf=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* five units, 250 nA
xmocore ib_core pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 nf=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* two units, 100 nA
xmoready ib_ready pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* two units, 100 nA
xmostartref ib_startref pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one unit, 50 nA
xmolevels ib_levels pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends rembar_bias
