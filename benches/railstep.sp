* REMBAR core alone in the ready state, rail stepped from 1.50 to 1.87 V

.param cload=10p iload=1u
.param vlow=1.50 vhigh=1.87

* The master bias feeds ib_core as in the IP, and its other outputs see diode loads
vbat_source battery 0 pwl(0 0 10u {vdd})
rbattery battery vbat 10
xbias vbat 0 pd_hv ib_prereg ib_core ib_ready ib_startref ib_levels rembar_bias
rpd pd_hv 0 10k
xprereg_load ib_prereg ib_prereg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xready_load ib_ready ib_ready 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstartref_load ib_startref ib_startref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlevels_load ib_levels ib_levels 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Rail ramp to 1.50 V, then a 10 us step to 1.87 V at 300 us
vrail_source rail 0 pwl(0 0 20u {vlow} 300u {vlow} 310u {vhigh})
rrail rail vreg 1k

* Kick sink of 50 nA, on for the start-up pulse, and held on when kick_hold is 1. The pulse
* lasts until the kicked core has settled at every corner, as the detector holds its kick until
* Vref trips the threshold. Released at 0.68 V after 60 us, the core alone at slow_cold fell back
* towards zero and took over 200 us to climb again.
vkick_pulse kick_on 0 pwl(0 1 150u 1 151u 0)
vkick_hold kick_hold 0 dc 0
bkick kick 0 i = 50n * max(v(kick_on), v(kick_hold)) * (1 - exp(-max(v(kick), 0) / 0.025))

xdut vreg 0 ib_core kick vref vref rembar_core

rload vref 0 {1.2 / max(iload, 1e-12)}
cvref vref 0 {cload}

.control
set wr_singlescale
set wr_vecnames
option method=gear
save v(vref)

tran 0.2u 450u 0 0.1u uic
let vref = v(vref)
wrdata railstep-off.dat vref

alter vkick_hold dc=1
tran 0.2u 450u 0 0.1u uic
let vref = v(vref)
wrdata railstep-on.dat vref
.endc

.end
