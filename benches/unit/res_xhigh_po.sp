Unit of sky130_fd_pr__res_xhigh_po, resistance over temperature and thermal noise
* One unit of the bandgap core's strings (w=1.41, l=14.5) is forced with 0.5 V and its
* current read at -40, 27 and 125 C. A second unit, open at one end apart from a
* zero-valued test current, gives the output noise for a comparison with 4kTR. The same
* two units are repeated with the linear copy that the restored-coefficient benches use.
.include ../common/res_xhigh_po_linear.spice
.param wunit = 1.41
.param lunit = 14.5

vforce top 0 dc 0.5
xr top bottom 0 sky130_fd_pr__res_xhigh_po w={wunit} l={lunit}
vsense bottom 0 dc 0

itest 0 node dc 0 ac 1
xrn node 0 0 sky130_fd_pr__res_xhigh_po w={wunit} l={lunit}

vforce_linear top_linear 0 dc 0.5
xr_linear top_linear bottom_linear 0 rembar_res_xhigh_po_linear w={wunit} l={lunit}
vsense_linear bottom_linear 0 dc 0
itest_linear 0 node_linear dc 0 ac 0
xrn_linear node_linear 0 0 rembar_res_xhigh_po_linear w={wunit} l={lunit}

.control
* kit model card: body tc1 = -1.47e-3 - 5e-7*rsheet (rsheet 2000 ohm/sq), tc2 = 2.7e-6, tnom = 25
let tc1 = -1.47e-3-5e-7*2000
let tc2 = 2.7e-6

set temp = 27
op
let r27_kohm = 0.5/abs(i(vsense))/1e3
set r27 = "$&r27_kohm"
let linear_r27_kohm = 0.5/abs(i(vsense_linear))/1e3
set linear_r27 = "$&linear_r27_kohm"

set temp = -40
op
let rm40_kohm = 0.5/abs(i(vsense))/1e3
let rm40_expect_kohm = $r27*(1+tc1*(-65)+tc2*(-65)*(-65))/(1+tc1*2+tc2*4)
set rm40 = "$&rm40_kohm"
set rm40_expect = "$&rm40_expect_kohm"
let linear_rm40_kohm = 0.5/abs(i(vsense_linear))/1e3
set linear_rm40 = "$&linear_rm40_kohm"
print rm40_kohm rm40_expect_kohm

set temp = 125
op
let r125_kohm = 0.5/abs(i(vsense))/1e3
let r125_expect_kohm = $r27*(1+tc1*100+tc2*100*100)/(1+tc1*2+tc2*4)

let tc_sim_ppm = (r125_kohm-$rm40)/$r27/165*1e6
let tc_kit_ppm = (r125_expect_kohm-$rm40_expect)/$r27/165*1e6
let r27_kohm = $r27
print r27_kohm r125_kohm r125_expect_kohm tc_sim_ppm tc_kit_ppm
let linear_r125_kohm = 0.5/abs(i(vsense_linear))/1e3
let linear_tc_ppm = (linear_r125_kohm-$linear_rm40)/$linear_r27/165*1e6
let linear_r27_kohm = $linear_r27
print linear_r27_kohm linear_tc_ppm

* thermal noise at 27 C against 4kTR
set temp = 27
op
noise v(node) itest dec 1 1k 10k
setplot previous
let vn_sim_nv = onoise_spectrum[0]*1e9
let vn_4ktr_nv = sqrt(4*1.380649e-23*300.15*$r27*1e3)*1e9
let noise_ratio = vn_sim_nv/vn_4ktr_nv
print vn_sim_nv vn_4ktr_nv noise_ratio
set vn_4ktr = "$&vn_4ktr_nv"
setplot previous
alter itest ac = 0
alter itest_linear ac = 1
noise v(node_linear) itest_linear dec 1 1k 10k
setplot previous
let linear_vn_nv = onoise_spectrum[0]*1e9
let linear_noise_ratio = linear_vn_nv/$vn_4ktr
print linear_vn_nv linear_noise_ratio
.endc
.end
