* Core devices written with nf against the same fingers as separate devices

* A diode of one finger carries a finger's share of the device's current in the
* core. The nf device and the separate fingers mirror it with their drains at
* the level they see in the core, so each ratio is the device's current over
* its share, and the two forms can be read against each other.
.param vrail=1.75

vrail rail 0 {vrail}
vd_pullup d_pullup 0 1.2
vs_pair s_pair 0 1.25
vd_pair d_pair 0 0.3
vd_mirror d_mirror 0 0.45
vd_output d_output 0 1.2

* one finger's share at typical
ipullup g_pullup 0 125n
xpullup_diode g_pullup g_pullup rail rail sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
ipair g_pair 0 20.83n
xpair_diode g_pair g_pair s_pair s_pair sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
imirror rail g_mirror 41.67n
xmirror_diode g_mirror g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
ioutput rail g_output 375n
xoutput_diode g_output g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* pull-up, 36 fingers of 8 um
vm_pullup_nf rail pullup_nf_src 0
xpullup_nf d_pullup g_pullup pullup_nf_src pullup_nf_src sky130_fd_pr__pfet_01v8 w=288 l=2 nf=36 as=83.52 ad=83.52 ps=576.6 pd=576.6
vm_pullup_fingers rail pullup_src 0
xpullup_1 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_2 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_3 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_4 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_5 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_6 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_7 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_8 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_9 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_10 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_11 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_12 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_13 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_14 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_15 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_16 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_17 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_18 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_19 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_20 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_21 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_22 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_23 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_24 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_25 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_26 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_27 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_28 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_29 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_30 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_31 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_32 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_33 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_34 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_35 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpullup_36 d_pullup g_pullup pullup_src pullup_src sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input pair side, 12 fingers of 10 um
vm_pair_nf s_pair pair_nf_src 0
xpair_nf d_pair g_pair pair_nf_src pair_nf_src sky130_fd_pr__pfet_01v8_lvt w=120 l=15 nf=12 as=34.8 ad=34.8 ps=240.6 pd=240.6
vm_pair_fingers s_pair pair_src 0
xpair_1 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_2 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_3 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_4 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_5 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_6 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_7 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_8 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_9 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_10 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_11 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpair_12 d_pair g_pair pair_src pair_src sky130_fd_pr__pfet_01v8_lvt w=10 l=15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* mirror side, 6 fingers of 8 um
vm_mirror_nf d_mirror mirror_nf_drain 0
xmirror_nf mirror_nf_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=48 l=12 nf=6 as=13.92 ad=13.92 ps=96.58 pd=96.58
vm_mirror_fingers d_mirror mirror_drain 0
xmirror_1 mirror_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmirror_2 mirror_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmirror_3 mirror_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmirror_4 mirror_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmirror_5 mirror_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmirror_6 mirror_drain g_mirror 0 0 sky130_fd_pr__nfet_01v8 w=8 l=12 as=2.32 ad=2.32 ps=16.58 pd=16.58

* output stage, 8 fingers of 8 um
vm_output_nf d_output output_nf_drain 0
xoutput_nf output_nf_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 as=18.56 ad=18.56 ps=128.6 pd=128.6
vm_output_fingers d_output output_drain 0
xoutput_1 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_2 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_3 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_4 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_5 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_6 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_7 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutput_8 output_drain g_output 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
op
let pullup_nf_ratio = i(vm_pullup_nf) / 4.5e-6
let pullup_fingers_ratio = i(vm_pullup_fingers) / 4.5e-6
let pair_nf_ratio = i(vm_pair_nf) / 250e-9
let pair_fingers_ratio = i(vm_pair_fingers) / 250e-9
let mirror_nf_ratio = i(vm_mirror_nf) / 250e-9
let mirror_fingers_ratio = i(vm_mirror_fingers) / 250e-9
let output_nf_ratio = i(vm_output_nf) / 3e-6
let output_fingers_ratio = i(vm_output_fingers) / 3e-6
print pullup_nf_ratio pullup_fingers_ratio pair_nf_ratio pair_fingers_ratio
print mirror_nf_ratio mirror_fingers_ratio output_nf_ratio output_fingers_ratio
.endc

.end
