* REMBAR soft start: vdiv parked on a filtered copy of vref after the hand-over, and its reset
.subckt rembar_softstart vbat vss start_hv vref discharge vdiv

* switch gates
* Both inverters are long, which keeps their crowbar current low while start_hv moves slowly.
xminvp park start_hv vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xminvn park start_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmparknp park_n park vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmparknn park_n park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42

* parking
* 14 Mohm into the 1.39 pF of the start-up filter tracks vref with about 20 us, so a hand-back
* finds vdiv where vref was. Both switches are weak near 1.2 V at slow_cold, which only
* slows the tracking. The switches sit on the vdiv side, where the filter capacitor is the
* low-impedance node, so their gate edges no longer reach vref and the core's strings.
* While they are open park_mid follows vref through the resistor.
xrpark vref park_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=1898
xmparkn vdiv park park_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmparkp vdiv park_n park_mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* reset
* discharge comes from the vreg domain and lasts until the hand-over falls, so the switch is
* wide enough to empty the filter capacitor within 50 ns.
xmreset vdiv discharge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends rembar_softstart
