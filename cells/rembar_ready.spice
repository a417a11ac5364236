* REMBAR ready detector: Vref threshold with hysteresis, kick, starved delay, Schmitt output
.subckt rembar_ready vreg vss vref ib_ready pd_hv kick ready_lv

* threshold reference
* ib_ready flows through the resistor into the diode, so the threshold is Vgs plus a PTAT drop.
* The drop tracks the master bias resistor, so it carries no resistor corner.
* 3.7 Mohm sets 0.37 V of the 0.9 V threshold at 100 nA
xrth ib_ready nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=500
* four 1 um fingers, so one mirror finger copies a quarter
xmdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* hysteresis
* Once vref is above the threshold a fifth of ib_ready is diverted around the resistor,
* which lowers the threshold by about 100 mV.
* minimum size switch
xmhyssw ib_ready above hyssrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* one finger, 20 nA
xmhys hyssrc nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparator, output high while vref is below the threshold
* one finger, 20 to 25 nA
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* W/L 1/4 gives the pair a large Vgs, so the low output sits near 0.3 V
xminth loadg ib_ready tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xminref below vref tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* low-Vt load keeps the pair in saturation on a 1.5 V rail at -40 C
xmload loadg loadg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmloadout below loadg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage
* The current-source pull-down makes "above" low by default, so a weak or rising vreg
* never reads as vref above the threshold.
* W/L 2 beats the sink with 1 V of drive, and standard Vt keeps it off at 125 C
xmgain above below vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one finger, 20 nA
xmgainsink above nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum-size logic
xmabovep above_n above vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmaboven above_n above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* kick while vref is below the threshold
* minimum size switch
xmkicksw kick above_n kicksrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* two fingers, 50 nA
xmkick kicksrc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* delay charge current
* one finger, 20 nA into the mirror
xmdlysink dlyref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum size switch
xmdlysw dlyg above dlyref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 2:1 mirror, 10 nA into the capacitor
xmdlydiode dlyg dlyg vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdlysrc dly dlyg vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* delay capacitor and its resets
* 90 um2 for 40 us with 10 nA up to the Schmitt threshold near vreg minus 0.9 V
xcdly vss dly vss vss sky130_fd_pr__nfet_01v8 w=12 l=7.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
* minimum size, discharges 0.5 pF in well under 1 us
xmdlyrst dly above_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmdlypd dly pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Schmitt trigger
* The pull-down is starved to one finger, which limits the crowbar current of the slow input
* and sets the rising threshold where the PMOS stack falls below 20 nA.
* minimum width, L=1 for a weak stack
xmschp1 schp dly vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmschp2 sch dly schp vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmschpfb vss sch schp vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmschn sch dly schs vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* one finger, 20 nA
xmschsink schs nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output, minimum-size logic
xmoutp ready_lv sch vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmoutn ready_lv sch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends rembar_ready
