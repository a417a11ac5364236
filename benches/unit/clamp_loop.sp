* Start-up reference clamp loop by Tian's method at both ends of the battery range

.param vbat_dc=2.1 loop_v=0 loop_i=0

* Master bias stand-in, as on the clamp bench: the PTAT voltage over a kit xhigh_po resistor
* gives the beta multiplier's current, and a cascoded PMOS delivers it.
.subckt biasmirror vbat en out scale=1
bptat ptat 0 v = 0.05*(temper+273.15)/300.15*v(en)
xrbias ptat sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l=67.8
vsense sense 0 0
fmirror diode 0 vsense {scale}
xmdiode diode diode vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmout mid diode vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
bcasc casc 0 v = v(vbat)-1.45
xmcasc out casc mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends biasmirror

* Battery through its source impedance, clamp held active
vsup sup 0 {vbat_dc}
rsup sup vbat 10
ven en 0 1
rstart vbat start_hv 1k
rpd pd_hv 0 1k
xbias vbat en ib_startref biasmirror scale=1

* The netlist is rewritten so that the tap reaches the pair's gate through
* clamp_sense, both brought out as ports.
xstartref vbat 0 start_hv pd_hv ib_startref vdiv divider_tap clamp_sense rembar_startref
cvdiv_load vdiv 0 50f

* Series source towards the pair's gate and shunt current into the tap
vbreak clamp_sense divider_tap dc 0 ac {loop_v}
iinject 0 divider_tap dc 0 ac {loop_i}

.control
set wr_singlescale
set wr_vecnames
foreach battery 2.1 3.6
  foreach run v i
    alterparam vbat_dc = $battery
    alterparam loop_v = 0
    alterparam loop_i = 0
    alterparam loop_{$run} = 1
    reset
    op
    if v(vdiv) < 1.0 or v(vdiv) > 1.35
      echo "Error: the clamp is not active at $battery V, vdiv is $&v(vdiv)"
    end
    ac dec 20 10 1g
    let node = v(divider_tap)
    let current_through = -i(vbreak)
    wrdata clamp-loop-{$run}-{$battery}.dat node current_through
  end
end
.endc

.end
