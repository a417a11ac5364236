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
save vbat i(vbatsrc) i(vmprereg) i(vmcore) i(vmready) i(vmstartref) i(vmlevels)
tran 20n 150u 0 100n

* ib_core settling: last sample outside a 10 % band around its final value
let icore = i(vmcore)
let npts = length(icore)
let ifinal = icore[npts-1]
let t_start_us = 1e6*time[npts-1]
let k = npts-1
let found = 0
while k > 0
  if abs(icore[k]-ifinal) > 0.1*abs(ifinal)
    let t_start_us = 1e6*time[k+1]
    let found = 1
    break
  end
  let k = k-1
end
if found = 0
  let t_start_us = 0
end
if abs(ifinal) < 1e-9
  let t_start_us = 1e3
end

let ib_prereg_na = 1e9*i(vmprereg)[npts-1]
let ib_core_na = 1e9*ifinal
let ib_ready_na = 1e9*i(vmready)[npts-1]
let ib_startref_na = 1e9*i(vmstartref)[npts-1]
let ib_levels_na = 1e9*i(vmlevels)[npts-1]
let ibias_total_na = -1e9*i(vbatsrc)[npts-1]
let ibias_peak_ua = 1e6*vecmax(-i(vbatsrc))
print t_start_us
print ib_prereg_na
print ib_core_na
print ib_ready_na
print ib_startref_na
print ib_levels_na
print ibias_total_na
print ibias_peak_ua
.endc
.end
