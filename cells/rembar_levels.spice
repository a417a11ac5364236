* REMBAR level shifters: pd to pd_hv, handover to start_hv, ready_lv to ready
.subckt rembar_levels vbat vreg dvdd vss pd handover ready_lv ib_levels pd_hv start_hv ready

* pd to pd_hv
* A static latch, so it draws no current in either state and needs no bias. It must power up
* with run high (pd_hv low) when dvdd is absent, so the pull-up on run is the stronger one.
* minimum-size dvdd logic
xmpdinvp pd_n pd dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmpdinvn pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* twice the width and a quarter the length of the halt pull-up, for the power-up state
xmrunp run halt vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* weak, so either pull-down wins easily
xmhaltp halt run vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
* W=4 wins against the run pull-up with 1.62 V on the gate and 3.6 V on the latch
xmrunn run pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* matches xmrunn, its junction also loads halt at power-up
xmhaltn halt pd_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* drives the pd_hv gates of every block within 100 ns
xmpdhvp pd_hv run vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpdhvn pd_hv run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* handover to start_hv
* ib_levels pulls its own input node to vbat, so start_hv is high whenever handover is low or
* vreg is absent. run holds that node high through power-down, when ib_levels is off.
* long, it only has to sink 75 nA with 1.5 V on the gate
xmstartsink ib_levels handover vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum size, holds a gate node
xmstartpd ib_levels run vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* minimum-size logic
xmstartnp start_n ib_levels vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmstartnn start_n ib_levels vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* drives the start_hv gates of the pre-regulator, start-up reference and soft start
* The driver is long and narrow, so the edge that reaches every battery-domain switch takes
* tens of ns (25 ns falling at slow_cold on 2.1 V, 0.2 us rising on 1.6 V).
xmstartp start_hv start_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmstartn start_hv start_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* start_hv to ready
* A NAND of start_n and ready_lv on dvdd needs no latch, so ready is low whenever the battery
* side or vreg is down. start_n is also high while the battery ramps and before ib_levels
* flows, and ready_lv masks that. 5 V devices take the battery-level gate.
* minimum size, a logic pull-up
xmrdyap ready_n start_n dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ready_lv can sit 0.5 V below dvdd, which leaves this thick-oxide pull-up off
xmrdybp ready_n ready_lv dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* W=1 for a fast fall against the pull-ups
xmrdyan ready_n start_n ready_en vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrdybn ready_en ready_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* drives the pin, L=0.5 because minimum length leaks 0.4 uA at 125 C
xmreadyp ready ready_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmreadyn ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends rembar_levels
