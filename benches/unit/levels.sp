REMBAR level shifter unit bench: levels and static currents with pd, ready_lv, vreg and dvdd toggled

.option method=gear

* the hand-over and ready_lv move together here
xdut vbat_pin vreg_pin dvdd_pin 0 pd ready_lv ready_lv ib_levels pd_hv start_hv ready rembar_levels

* supplies, each through 1 kohm and an ammeter at the pin
vbatsrc bsrc 0 pwl(0 0 10u {vdd})
rbat bsrc vbat 1k
vmbat vbat vbat_pin 0
vdvddsrc dsrc 0 pwl(0 0 20u 0 21u {dvdd} 200u {dvdd} 201u 0)
rdvdd dsrc dvdd 1k
vmdvdd dvdd dvdd_pin 0
vregsrc rsrc 0 pwl(0 0 40u 0 45u 1.75 120u 1.75 125u 0)
rreg rsrc vreg 1k
vmvreg vreg vreg_pin 0

* ib_levels from a pfet mirror like the master bias output, off during power-down
xbiasref bref bref vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbiasout ib_levels bref vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
ibiasref bref 0 pwl(0 50n 120u 50n 120.1u 0 160u 0 160.1u 50n 180u 50n 180.1u 0 200u 0 200.1u 50n)

* control inputs
vpdsrc psrc 0 pwl(0 0 120u 0 120.1u {dvdd} 160u {dvdd} 160.1u 0 180u 0 180.1u {dvdd} 200u {dvdd} 201u 0)
rpd psrc pd 1k
vrdysrc lsrc 0 pwl(0 0 60u 0 60.1u 1.75 100u 1.75 100.1u 0)
rrdy lsrc ready_lv 1k

* loads
cpdhv pd_hv 0 100f
cstart start_hv 0 50f
cready ready 0 1p

.control
save pd_hv start_hv ready vbat dvdd i(vmbat) i(vmdvdd) i(vmvreg)
tran 20n 250u 0 100n

let ibat = i(vmbat)
let idvdd = i(vmdvdd)
let ivreg = i(vmvreg)
let itotal = ibat+idvdd+ivreg

* battery up, dvdd and vreg absent
meas tran pd_hv_start_max max v(pd_hv) from=0 to=60u
meas tran start_hv_novreg find v(start_hv) at=35u
meas tran start_hv_nolv find v(start_hv) at=55u
meas tran ready_start_max max v(ready) from=0 to=60u

* ready_lv high, then low again
meas tran start_hv_rdy find v(start_hv) at=95u
meas tran ready_rdy find v(ready) at=95u
meas tran start_hv_after find v(start_hv) at=115u
meas tran ready_after find v(ready) at=115u
meas tran ibat_rdy avg ibat from=80u to=99u
meas tran idvdd_rdy avg idvdd from=80u to=99u
meas tran ivreg_rdy avg ivreg from=80u to=99u

* power-down and release
meas tran pd_hv_pd find v(pd_hv) at=155u
meas tran start_hv_pd find v(start_hv) at=155u
meas tran ready_pd find v(ready) at=155u
meas tran ipd avg itotal from=140u to=159u
meas tran pd_hv_release find v(pd_hv) at=175u

* dvdd removed while pd is high
meas tran pd_hv_nodvdd find v(pd_hv) at=245u

let pd_hv_start_max_v = pd_hv_start_max
let start_hv_novreg_v = start_hv_novreg
let start_hv_nolv_v = start_hv_nolv
let ready_start_max_v = ready_start_max
let start_hv_ready_v = start_hv_rdy
let ready_ready_v = ready_rdy
let start_hv_after_v = start_hv_after
let ready_after_v = ready_after
let ibat_ready_na = 1e9*ibat_rdy
let idvdd_ready_na = 1e9*idvdd_rdy
let ivreg_ready_na = 1e9*ivreg_rdy
let pd_hv_pd_v = pd_hv_pd
let start_hv_pd_v = start_hv_pd
let ready_pd_v = ready_pd
let ipd_na = 1e9*ipd
let pd_hv_release_v = pd_hv_release
let pd_hv_nodvdd_v = pd_hv_nodvdd
print pd_hv_start_max_v
print start_hv_novreg_v
print start_hv_nolv_v
print ready_start_max_v
print start_hv_ready_v
print ready_ready_v
print start_hv_after_v
print ready_after_v
print ibat_ready_na
print idvdd_ready_na
print ivreg_ready_na
print pd_hv_pd_v
print start_hv_pd_v
print ready_pd_v
print ipd_na
print pd_hv_release_v
print pd_hv_nodvdd_v
.endc
.end
