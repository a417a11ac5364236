* REMBAR power-amplifier bursts on the battery in the ready state

.include ../netlist/rembar.spice

.param cload=10p iload=1u

* Schedule: start-up to 3.6 V, then four cases 200 us apart, each with about
* 50 us at the low level. The levels are the bench's own at every corner.
.param vhigh=3.6 first=400u spacing=200u hold=50u
.param low1=2.1 edge1=1u
.param low2=2.1 edge2=10u
.param low3=3.3 edge3=1u
.param low4=3.3 edge4=10u
.param t1={first} t2={first + spacing} t3={first + 2 * spacing} t4={first + 3 * spacing}

vbat_source battery 0 pwl(0 0 10u {vhigh}
+ {t1} {vhigh} {t1 + edge1} {low1} {t1 + edge1 + hold} {low1} {t1 + 2 * edge1 + hold} {vhigh}
+ {t2} {vhigh} {t2 + edge2} {low2} {t2 + edge2 + hold} {low2} {t2 + 2 * edge2 + hold} {vhigh}
+ {t3} {vhigh} {t3 + edge3} {low3} {t3 + edge3 + hold} {low3} {t3 + 2 * edge3 + hold} {vhigh}
+ {t4} {vhigh} {t4 + edge4} {low4} {t4 + edge4 + hold} {low4} {t4 + 2 * edge4 + hold} {vhigh})
rbattery battery vbat 10
vdvdd_source logic 0 dc {dvdd} pwl(0 0 10u {dvdd})
rlogic logic dvdd 100

* Case number from each step's first edge until the next case
vcase_mark case 0 pwl(0 0 {t1 - 1n} 0 {t1} 1 {t2 - 1n} 1 {t2} 2 {t3 - 1n} 2 {t3} 3 {t4 - 1n} 3 {t4} 4)

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar
rload vref 0 {1.2 / max(iload, 1e-12)}
cvref vref 0 {cload}
cready ready 0 20f

* After ready the start-up divider floats between two open switches, and its
* xhigh_po string can run off to kilovolts in a transient, or the core's nodes
* can jump below ground at the hand-over. 100 Gohm from every node to ground
* (12 pA at vref) and Gear integration keep them in place at every corner.
.option rshunt=1e11 method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready) v(xdut.vreg) v(vbat) v(case)
tran 0.25u 1200u 0 0.1u uic
let vref = v(vref)
let ready = v(ready)
let vreg = v(xdut.vreg)
let battery = v(vbat)
let case = v(case)
wrdata burst.dat vref ready vreg battery case
.endc

.end
