* Linear copy of the kit's sky130_fd_pr__res_xhigh_po with its temperature coefficients applied
* The kit's body is an R element whose value depends on its own voltage, and ngspice drops the
* .model's tc1, tc2 and thermal noise on such an element. This copy keeps the kit's head and body
* values, mismatch and p2ps parasitics, drops the body's voltage terms (under 0.1% at the few
* hundred millivolts across a unit here), and puts the coefficients on a plain R model.

.subckt rembar_res_xhigh_po_linear r0 r1 sub mult=1 w=1 l=1
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

rend1 r0 t1 linear_head r = {rhead}
rend2 t2 r1 linear_head r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
rbody t1 t2 linear_body r = {rbody}

.model linear_body r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model linear_head r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends rembar_res_xhigh_po_linear
