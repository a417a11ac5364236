Pre-regulator offset unit testbench: fb against vdiv and vref at 1.2 V, each input pair in its loop

.param vdd=3.3 dvdd=1.8

* master bias stand-in
.include ../common/biasmirror.spice

vbat vbat 0 pwl 0 0 10u {vdd}
ven en 0 pwl 0 0 2u 0 10u 1
vlow low 0 0
vinput input 0 1.2

* vref pair in the loop, as after the hand-over
xbias_ref vbat en ib_ref biasmirror scale=2.5
xref vbat 0 input input low low ib_ref rail_ref rail_ref gate_ref bound_ref rembar_prereg
rload_ref rail_ref 0 365k

* vdiv pair in the loop, as during the start-up
xbias_div vbat en ib_div biasmirror scale=2.5
xdiv vbat 0 input input vbat low ib_div rail_div rail_div gate_div bound_div rembar_prereg
rload_div rail_div 0 365k

* A start from an operating point found a false solution of the kit's xhigh_po strings, so the
* bench starts from zero with 100 Gohm from every node to ground, as the pre-regulator unit bench.
.option rshunt=1e11

.control
save v(xref.fb) v(xdiv.fb) v(rail_ref) v(rail_div)
tran 0.5u 200u uic
meas tran fb_ref find v(xref.fb) at=200u
meas tran fb_div find v(xdiv.fb) at=200u
meas tran rail_ref_v find v(rail_ref) at=200u
meas tran rail_div_v find v(rail_div) at=200u
let offset_ref_mv = (fb_ref - 1.2)*1e3
let offset_div_mv = (fb_div - 1.2)*1e3
print offset_ref_mv offset_div_mv
.endc
.end
