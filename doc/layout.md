# Bandgap core layout

The bandgap core, rembar_core, is drawn by one Magic script, layout/rembar_core.tcl, from the kit's device generators (the procedures of sky130A.tcl). The script places every device and every wire itself, with no router, and writes build/layout/rembar_core.gds. Nothing it builds is kept in the repository. The cell is 430.74 by 87.05 um (37,467 um2), and its width is set by the resistor row.

![rembar_core layout](rembar_core_layout.png)

## Floorplan

The resistor row runs along the bottom edge, and two stacks of rows sit above it. The left stack holds the nmos mirror and output stage and, above them, the two rows of the input pair. The right stack holds the pnp array and the two MIM capacitors just above the resistor row, and the pmos row with the bias nfets above those.

| Block | Place | Devices as drawn | Matching |
|---|---|---|---|
| R1, R2, R3 | bottom row, 417 um long | one xhigh_po_1p41 generator cell of 220 units (w 1.41, l 7.25, 1.89 um pitch) in one p-tap guard ring | 2 dummies, 52 R1 and R2 pairs interleaved, the 10 R3 units, 51 R2 and R1 pairs, 2 dummies, so the row is mirrored about R3 |
| Mirror load | left stack, first row | 12 single-finger nfets (w 8, l 12), each in its own guard ring, 0.5 um apart | interdigitated ABBA ABBA ABBA (A is xm3, B is xm4) |
| Output stage | left stack, first row, right of the mirror | one 8-finger nfet cell (w 8, l 2) | |
| Input pair | left stack, second and third rows | 12 lvt pfet cells of two fingers (w 10, l 15) that share their middle source, abutted in one n-well | checkerboard, A B A B A B below and B A B A B A above, so both sides share one centroid in x and in y |
| Pull-up, reference, tail | right stack, top row | two 22-finger halves of the pull-up around the reference xmp0 and the 4-finger tail, all w 8, l 2, abutted in one n-well on vreg | reference and tail in the middle of the pull-up |
| Bias nfets | right stack, top row, right end | xmb0, xmb1, xmb2 (w 4, l 8) | xmb1 between the two diode units |
| Q1, Q2 | right stack, above the resistor row | 9 pnp_05v5_W3p40L3p40 at 7.3 um pitch | Q1 in the centre, the eight Q2 units around it |
| Cd (3 pF) and Cc (1 pF) | right stack, beside the pnp array | cap_mim_m3_1 of 38.6 and 22.2 um | |

Every MOS cell carries the generator's guard ring. Because the body is the source net for every device of the core, each cell's source bar runs on to its own ring. The input pair's n-well is therefore on the tail, the pull-up's on vreg, and every nfet ring is on vss. The pnp base rings are joined to their collector rings in li, so base and collector are both on the substrate. The substrate is the only ground, vss.

The resistor strings are chained across the units' end pads on three m2 tracks: R1 on the inner one, R2 in the middle and R3 on the outer one. R1 steps over the R3 block with one long jumper in the row. R2 runs from vref through its left half, reaches the outer end of its right half through the channel above the row, and comes back inward to the top of R3, which is the kick port. The dummies are tied to the guard ring at both ends, so they drop out of the comparison as shorted devices.

The wiring is layered the same way everywhere. Metal 1 stays inside the generator cells and the straps between fingers. A channel of m2 buses, one for each net, runs above every row, and an m3 riser joins each drain, gate and source bar to its bus in the channel above. Cells of one or two fingers get a riser on each drain, so that no drain bar crosses their gates. Trunks on m3 join each net's buses across the channels, one set along the left edge for the left stack and one set between the stacks for the right stack. The channel above the resistor row runs the whole width and joins the two sets, and the pnp emitters and the capacitors come down into it: each MIM's top plate on m4 and its bottom plate on m3. The buses of the first-stage output are kept away from the pair's gate buses, so that the extracted coupling from stage1 to kick stays near 4 fF. The device counts and sizes are parameters at the top of the script, and the script stops with a message when they differ from cells/rembar_core.spice.

The ports and the nets that benches probe are labelled in the top cell, on m2 at the left end of the lowest bus of each net.

| Label | Kind | Net |
|---|---|---|
| vreg | port 1 | core rail, pmos sources and n-well |
| vss | port 2 | ground and substrate |
| ib_core | port 3 | bias input, drain of the diode nfets |
| kick | port 4 | top of R3, kick-side gates of the pair |
| vref_drive | port 5 | output stage drain, Cc top plate |
| vref | port 6 | top of R1 and R2, Cd top plate |
| stage1 | inner | first-stage output, output nfet gates, Cc bottom plate |
| ea | inner | Q1 emitter, bottom of R1, ea-side gates of the pair |
| e2 | inner | Q2 emitters, bottom of R3 |
| fold | inner | mirror diode |
| tail | inner | pair sources and n-well, tail drain |
| pbias | inner | pmos gates |

## Building and checking

`make layout` runs the script in batch mode and `make layout-png` redraws the picture above from the built GDS with KLayout. `signoff extract signoff/rembar_core.toml rembar_core` extracts the cell and matches it against cells/rembar_core.spice in a few seconds. `signoff run signoff/rembar_core.toml -j 2` runs the whole sign-off of the core: KLayout's DRC deck on one thread and Magic's full rules, the match by netgen, the capacitance extraction and the core-alone row at three corners of its own.

| Corner | Process | Rail | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.75 V | 27 C | typical |
| slow_cold | ss | 1.6 V | -40 C | high |
| fast_hot | ff | 1.9 V | 125 C | low |

## Core-alone row

benches/core_alone.sp feeds the core from its rail through 1 kohm with a 20 us ramp. ib_core comes from a 3.3 V supply through 9.1 Mohm into a diode-connected pfet_g5v0d10v5 of the master bias's size and its mirror, which gives 251 nA at typical (read as half of the bias supply's current). The kick is sunk through a kit nfet switch and 13 Mohm (about 50 nA) for the first 80 us, and afterwards the switch is off, so the kick port carries only that switch's drain and 5 fF of wire. vref_drive and vref are joined, and Vref is read at 300 us, first with 10 pF and 1.2 Mohm (1 uA) on it and then after a second start with 10 pF alone. The row holds Vref to 1.14 to 1.28 V.

The figures below were printed by `signoff run signoff/rembar_core.toml` on the extracted netlist (capacitance only, 2422 fF of wiring).

| Corner | Vref, 1 uA load (V) | Vref, no load (V) | Rail current with the 1 uA load (uA) | ib_core (nA) |
|---|---|---|---|---|
| typical | 1.2269 | 1.2280 | 6.38 | 251 |
| slow_cold | 1.2269 | 1.2279 | 5.81 | 237 |
| fast_hot | 1.2202 | 1.2226 | 7.02 | 270 |

## Planted fault

tests/faults/layout_mirror_abutted.patch abuts the mirror's nfet cells the way the pmos cells are abutted. That brings the guard-ring taps of neighbouring cells 0.25 um apart, and the DRC check catches it at the eleven gaps (difftap.3 of KLayout's deck, 0.27 um).
