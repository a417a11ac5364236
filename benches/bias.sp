REMBAR master bias start-up from a 10 us battery ramp

xdut vbat 0 pd_hv prereg_in core_in ready_in startref_in levels_in rembar_bias

* battery ramp and power-down pin
vbatsrc bsrc 0 pwl(0 0 10u {vdd})
rbat bsrc vbat 1k
vpd pdsrc 0 0
rpd pdsrc pd_hv 10k

* receiver loads, diode-connected as in each receiving block
vmprereg prereg_in prereg_d 0
xlprereg prereg_d prereg_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vmcore core_in core_d 0
xlcore core_d core_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vmready ready_in ready_d 0
xlready ready_d ready_d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vmstartref startref_in startref_d 0
xlstartref startref_d startref_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vmlevels levels_in levels_d 0
xllevels levels_d levels_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set wr_singlescale
set wr_vecnames
save i(vbatsrc) i(vmprereg) i(vmcore) i(vmready) i(vmstartref) i(vmlevels)
tran 20n 150u 0 100n
let prereg = i(vmprereg)
let core = i(vmcore)
let ready = i(vmready)
let startref = i(vmstartref)
let levels = i(vmlevels)
let total = -i(vbatsrc)
wrdata bias.dat prereg core ready startref levels total
.endc
.end
