* REMBAR core alone: start-up from its own rail, Vref at the IP's loads

.param vbat=3.3 cload=10p

* rail through a source impedance
vrail_source rail 0 dc {vdd} pwl(0 0 20u {vdd})
rrail rail vreg 1k

* ib_core from the battery through a resistor and a kit pmos mirror, as the master bias feeds it
vbat_source battery 0 dc {vbat} pwl(0 0 10u {vbat})
rbias_set bias_ref 0 9.1meg
xmbias_ref bias_ref bias_ref battery battery sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 nf=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmbias_out ib_core bias_ref battery battery sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 nf=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
cw_ib_core ib_core 0 10f

* kick sink as the ready detector draws it: a switch and about 50 nA, off after 80 us
vkick_gate kick_gate 0 dc 0 pwl(0 0 1u {vdd} 80u {vdd} 81u 0)
xmkick_switch kick kick_gate kick_tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
rkick_sink kick_tail 0 13meg
cw_kick kick 0 5f

xdut vreg 0 ib_core kick vref vref rembar_core

* load
rload vref 0 1.2meg
cload vref 0 {cload}

.control
save v(vref) i(vrail_source) i(vbat_source)
tran 0.2u 300u uic
meas tran vref_1ua_v find v(vref) at=300u
meas tran irail find i(vrail_source) at=300u
let icore_ua = -irail*1e6
meas tran ibattery find i(vbat_source) at=300u
let ib_core_na = -ibattery*1e9/2
let vref_v = vref_1ua_v
print vref_v icore_ua ib_core_na
alter rload = 1e12
tran 0.2u 300u uic
meas tran vref_noload_v find v(vref) at=300u
let vref_v = vref_noload_v
print vref_v
.endc

.end
