Design review
=============

The plan of REMBAR was read by reviewers who had no part in it, working concrete cases through it by hand. The table keeps each fault they could show, how the circuit as built answers it, and the run that covers it. A second reading of the plan added the cases R2-1 to R2-3. Runs are named as ``signoff sim signoff/rembar.toml BENCH`` benches, as rows of signoff/rembar.toml, or as make targets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-1
     - A 3 pF gate-to-battery capacitor against the folded cascode's 1 Gohm output put two low poles in the pre-regulator loop, crossing near 0.7 MHz with about 2 degrees of margin. A plain Miller capacitor lets the pass gate follow the rail at 10 MHz.
     - Breaks the pre-regulator's stability and its rail.
     - Current-buffer compensation in rembar_prereg: 0.6 pF from the pass drain into the output-side cascode's source, 2 pF from the pass gate to vbat, a 2 uA feedback divider as the rail's bleeder, and a 10 Mohm, 1.5 pF low-pass on the Vref input. Cc sits on vreg_drive so that opening the loop bench's break pair does not also open the compensation.
     - loop bench (rows prereg_phase_margin and core_phase_margin) at 2.1 and 3.6 V, 1 and 10 pF, and 0 and 1 uA at every corner; startup_rail_peak.
   * - DR-2
     - A series switch passing 1.1 to 1.3 V has no overdrive at slow_cold, in either polarity of g5v0d10v5, so the reference stalls near 0.9 V and the rail near 1.3 V.
     - Breaks rail_ready, vref_corners and ready_time at slow_cold.
     - No switch in the reference path. rembar_prereg has two NMOS input pairs sharing the feedback input, and start_hv steers the tail current between them through a PMOS pair driven by a ramp of about 4 nA into 0.5 pF, so the rail moves over some 60 us.
     - startup and startrail at slow_cold (rows rail_ready, rail_startup_low, vref_corners, ready_time), restart.
   * - DR-3
     - A PMOS output stage driven from the NMOS mirror moves its gate-source voltage with the rail, so vref/vreg is only -22 to -28 dB and the offset tracks the rail.
     - Breaks psrr_1k and core_settled_at_ready, and takes the margin of tc and load_regulation.
     - rembar_core drives an NMOS common-source stage from the mirror side, with a 36-finger PMOS pull-up from vreg that carries both branches and 1 uA of load at slow_cold.
     - railstep (row railstep_vref), psrr with rail_1k_db and core_1k_db printed, tc and loadreg at every corner.
   * - DR-4
     - start_hv, high at the battery voltage while the rail is at 0 V, was a port of a 1.8 V block.
     - Breaks device ratings and power-down.
     - The detector ends its kick from its own threshold and has no start_hv port. Every battery-domain net reaches 5 V devices only.
     - ``make domains`` (scripts/check_domains.tcl), run by ``make test``; it fails if vbat, start_hv, pd_hv or vdiv reaches a 1.8 V MOS.
   * - DR-5
     - 1.458 times 1.34 V is 1.954 V, so a clamp with the whole start-up window leaves nothing for the pre-regulator's own error.
     - Breaks rail_startup_high and rail_startup_low.
     - 15 mV of the window is the pre-regulator's. rembar_startref holds vdiv inside 1.039 to 1.327 V with a knee of one VEB plus a PTAT drop carried by the master bias's PTAT current.
     - startrail at every corner; ``make clamp`` runs the start-up reference alone over the battery range at slow_cold and fast_hot and keeps vdiv's extremes in records/.
   * - DR-6
     - The rail was to pass 1.5 V within 30 us, faster than its loop, and a loop at 45 degrees overshoots a step by some 20%.
     - Breaks device ratings on the 1.8 V core.
     - The start-up reference is RC filtered with a time constant near 20 us, so the rail follows a slow ramp.
     - Rows startup_rail_peak and restart_rail_peak, at most 1.95 V.
   * - DR-7
     - Before ready the kick and the bias start-up are on and the rail sits on the divider; all of it changes at ready, and a 10 nA kick into the first stage alone is some 16 mV at Vref.
     - Breaks core_settled_at_ready.
     - The kick ends at the detector's first upper trip, before the delay, and sinks from the top of R3 rather than from the first stage's output. The bias start-up quenches itself. The core holds Vref within 1 mV over a 1.50 to 1.87 V rail.
     - railstep with the kick off and held on, at every corner; startup's settle_margin_us (row core_settled_at_ready).
   * - DR-8
     - The temperature coefficient had no budget, and an R3 of one or two units leaves K 0.13 to 0.37 from its best value.
     - Risks tc.
     - R1 and R2 are 52 units and R3 five units of one xhigh_po size, so K = 10.4 in steps of 0.2.
     - tc at every corner, which prints the first stage's output level; the resistor unit bench resunit (doc/kit-res-xhigh-po.md), which shows that ngspice drops the body's temperature coefficient.
   * - DR-9
     - The offset gain is 1/beta = 12, and a 40-sample sigma can read 22% high.
     - Risks vref_sigma.
     - The lvt pair is 1800 um2 a side and the mirror 576 um2, for a computed sigma near 6 mV at Vref.
     - mismatch bench, 40 fixed-seed samples at typical (row vref_sigma).
   * - DR-10
     - The detector had no pd input, so its delay capacitor kept a junction drop and the next delay after a release was short.
     - Breaks core_settled_at_ready after a restart.
     - pd_hv discharges the delay capacitor through one nfet_g5v0d10v5 in rembar_ready.
     - restart (rows restart_ready_time and restart_settled_at_ready).
   * - DR-11
     - A drop of enable shorter than the synchroniser leaves the logic counting the IP as enabled while ready falls, and a sticky fault is raised.
     - Breaks the control logic's function.
     - The control logic is not built yet. Its rule is kept with it in signoff/pending: a falling ready is a fault only if enable has stayed high since ready was last seen high through the synchroniser.
     - The logic bench, when built, toggles enable for one and two cycles and expects no fault.
   * - R2-1
     - A 2 us pd pulse during start-up discharges the rail and the delay capacitor but leaves the 20 us vdiv filter near its final value, so the pre-regulator sees a step instead of the slow ramp.
     - Breaks device ratings through a rail overshoot.
     - pd_hv discharges the vdiv filter capacitor and the clamp's tap through 5 V devices in rembar_startref.
     - restart runs a second case with a 2 us pd pulse 10 us before the first ready, held to the same 1.95 V rail peak (row restart_rail_peak).
   * - R2-2
     - With a two-flop synchroniser, a one- or two-cycle drop of enable lets the logic see enable high with a stale synchronised ready, and then ready low: a false fault, and a stale high can also stop the start-up timeout.
     - Breaks the control logic's function.
     - Not built yet. The rule goes with rembar_ctrl: after enable is cleared, pd stays high until the synchronised ready is low, and only then is a new enable honoured and the timeout started.
     - The logic bench, when built, runs one-cycle and two-cycle disables.
   * - R2-3
     - The loop rows sweep the load capacitance but not the load current, and at slow_cold the output NMOS of the core carries far less current with 1 uA of load, so its pole drops. The PSRR rows fix no load at all.
     - Risks core_phase_margin and psrr_10m.
     - The loop bench runs 0 and 1 uA for each listed load capacitance, and the psrr bench runs 1 and 10 pF at 0 and 1 uA. Every case's figure is printed under the row's name, so each one is judged.
     - loop and psrr at every corner.

Review of the first circuit
---------------------------

The first circuit met every locked row on the schematic. It was then run through cases that its own benches did not cover, which gave DR-12 to DR-17, and a second reading of the revised plan gave DR-18 to DR-22. The fixes below are built. The first sign-off run of the revised IP found that the hand-over was not robust yet: 7 of 40 start-ups in mismatch never handed over, and two vref_sigma samples and one loop start-up ended with ready low. The cause was the pre-regulator's input offset, 28 to 40 mV sigma against a 15 mV budget, which is now about 3 mV (doc/failures/prereg-input-offset.md). Transients of the start-up sequence also ended in false solutions of the kit's resistor model. The soft start's switches moved to the vdiv side, the start_hv edge was slowed (doc/failures/ready-handover-false-states.md), every start-up of the whole IP runs with steps of at most 0.1 us (doc/failures/start-up-step-limit.md), and the tc bench steps its temperature from the ready state instead of starting the IP once for each temperature (doc/failures/tc-start-up-per-temperature.md). The brown-out at slow_cold still fails on the circuit itself and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR-12
     - Ready state at 3.6 V, battery stepped to 2.1 V and back with 1 us edges: the rail fell to 0.95 V and rose to 2.79 to 2.91 V, Vref moved by 240 to 340 mV and ready fell.
     - Breaks the 1.8 V ratings and the product's main claim.
     - The pass device is 20 fingers mirrored from one diode-connected finger at the battery, so its gate follows the battery at low impedance. The amplifier drives that diode through an NMOS referred to ground, whose current a six-finger limiter from ib_prereg bounds at 1.5 uA, so the pass device can carry no more than about 30 uA. Cc goes into the NMOS mirror's diode, a node referred to ground, and the rail has 19 pF of thin-oxide MOS capacitance beside its 14 pF MIM. The master bias then held the core's own bias still through the edges (DR-12 continued below). doc/failures/prereg-burst-overshoot.md, prereg-cc-battery-charge.md.
     - burst bench at every corner (rows burst_rail_low, burst_rail_high, burst_vref, burst_ready).
   * - DR-12, bias
     - With the rail bounded, Vref still moved by 56.7 to 77.9 mV in the 1 us step to 2.1 V, because the master bias's pbias lagged the battery and ib_core fell by 70% on the falling edge, a load step inside the core.
     - Breaks burst_vref and psrr_worst.
     - rembar_bias puts an NMOS cascode on mn2, so its large drain is off pbias, a W=1 L=1 cascode under every PMOS mirror unit, and PMOS gate capacitance from pbias to the battery. The start-up current goes into the cascode's gate stack, and the sense copy that quenches it has its own cascode. doc/failures/bias-burst-gate-lag.md and the bias notes after it.
     - burst and psrr at every corner, bias (row bias_startup).
   * - DR-13
     - The worst vref/vbat between the two row frequencies was -16.4 dB at 158 kHz at fast_hot, and the rail gained 1.2 dB near 300 to 500 kHz.
     - Battery noise from 50 kHz to 1 MHz reaches the radio's regulators.
     - The same fixes as DR-12. The psrr bench prints the worst vref/vbat and the core's worst vref/vreg from 10 Hz to 100 MHz with their frequencies for every load case, and the ripple bench runs both load currents.
     - Own row psrr_worst (-30 dB) at every corner.
   * - DR-15
     - After ready the start-up divider floated, and vdiv decayed to 0.45 V in 20 ms at fast_hot, so a later drop of ready handed the pre-regulator a reference near zero.
     - A cold start after any drop of ready.
     - rembar_softstart parks vdiv on Vref through 14 Mohm after the hand-over. The resistor hangs from vref and its two switches sit on the vdiv side, so their gate charge lands on the filter capacitor and not on the top of the core's strings. doc/failures/startref-park-floating-resistor.md, ready-handover-false-states.md.
     - rearm bench (rows rearm_vdiv, rearm_rail_peak, rearm_ready_time).
   * - DR-16
     - On a slow battery ramp the detector fired with the battery at 1.4 to 1.7 V and the rail at 1.1 to 1.3 V, and Vref later swung by 10% with ready high.
     - Ready is false exactly when the SoC trusts it.
     - The hand-over's delay runs only while Vref is above the threshold, the rail above about 1.45 V and the battery above 1.9 V. Ready follows the hand-over only with the rail above 1.381 Vref and the pass device out of dropout. doc/failures/ready-before-regulation.md.
     - ramps bench (rows ramps_*), brownout bench.
   * - DR-18
     - A rail-good judged before the hand-over chatters on a slow ramp, because the rail moves up by 0.1 to 0.2 V at the hand-over.
     - False faults for the control logic.
     - Ready is judged after the hand-over only. A loss of regulation drops ready after about 25 us, and the reference goes back to the start-up path only on a low Vref, a rail under about 1.45 V or a low battery.
     - ramps_ready_edges, brownout_ready_edges (exactly one rising edge), burst_ready.
   * - DR-19
     - A rail shunt would have to go from off at 1.935 V to fully on at 1.95 V.
     - Breaks device ratings or the start-up window.
     - No shunt. The drive bound of DR-12 keeps the rail under 1.95 V in every burst, and the own row startrail_clamp_room holds the start-up rail to 1.85 V.
     - burst_rail_high, brownout_rail_peak, startrail_clamp_room.
   * - DR-20
     - A brown-out with vdiv held charged asks for 1.75 V at once when the battery returns.
     - Rail overshoot after a brown-out.
     - A low battery, a rail under about 1.45 V or a low Vref while the hand-over is active sends a discharge pulse that empties vdiv, which then recharges through its 20 us filter. Not enough at slow_cold: in the 1 ms dip to 1.6 V the master bias starves, the hand-over fires on the collapsed rail, and on the return the rail reaches 2.04 to 2.07 V. Gating the delay on the drive bound mends the false hand-over, but vdiv refills during the dip and the pre-regulator leaves dropout too slowly, so the rail still peaks at 2.07 V (signoff/pending).
     - brownout bench at 20 us and 1 ms (rows brownout_*), rearm.
   * - DR-22
     - Benches that cannot see what their rows claim: the ripple bench cannot pick another bench's worst load, the ready-state loop bench cannot see a clamp that is off, and the tc bench probes a node that an extracted core has only if labelled.
     - Rows that pass without judging.
     - ripple runs both load currents; clamp_loop breaks the start-up reference's clamp at its pair gate and holds it active at 2.1 and 3.6 V; the layout labels stage1, ea, e2, fold, tail and pbias. The model's own figures come with the model.
     - ripple, clamp_loop (row clamp_phase_margin), tc on the extracted core.
   * - DR-14
     - ngspice drops the body's temperature coefficient of res_xhigh_po. With the kit's coefficients on a linear copy of the resistor, the box TC was 45, 44 and 52 ppm/C at typical, slow_cold and fast_hot, and the load regulation at slow_cold 3.2 mV.
     - A binding row fails in silicon while CI passes.
     - benches/common/res_xhigh_po_linear.spice keeps the kit's head and body values, mismatch and p2ps capacitors with the coefficients on a plain R model, and scripts/restored.tcl puts it in place of every kit xhigh_po of the simulated netlist. The core's pull-up went from 36 to 44 fingers for the slow_cold bias of real resistors. doc/failures/core-resistor-coefficient.md.
     - Own rows tc_restored (60 ppm/C) and load_regulation_restored (3 mV) at every corner beside the locked tc and load_regulation; the noise bench prints vn_restored_uvrms beside vn_uvrms; resunit compares the copy with the model card.
   * - DR-17
     - Under signoff's settings the 36-finger pull-up written with nf carried 2.8 uA at slow_cold, against 4.2 uA in plain ngspice, and the layout extracts separate fingers.
     - Figures shift at extraction.
     - Every core device whose current matters is written as its separate fingers. The unit bench fingers mirrors one finger's share into the nf form and into separate fingers at each corner; under signoff's settings the two forms agree within 1.5%, so the difference was the simulator's mode, and the core is now written the way it is drawn.
     - fingers at the three corners (``signoff sim signoff/rembar.toml fingers``); the extracted core in every bench of the IP.
   * - DR-21
     - The two resistor models' best K lie about 0.2 apart, so moving K a whole unit of R1 only trades the locked tc row against tc_restored.
     - Risks tc.
     - R3 is ten units and R1 and R2 103 units of half the former length (w 1.41, l 7.25), so K = 10.3 in steps of 0.1 and the branch currents are unchanged. On the schematic this gave 30.9, 35.9 and 19.3 ppm/C on the kit's model and 33.7, 31.5 and 44.7 ppm/C on the copy (typical, slow_cold, fast_hot). The fast_hot figure on the copy is set by the term Vt ln(R(27 C)/R(T)) that the resistors' coefficient adds to VEB1, which is convex and cannot be taken out by K.
     - Rows tc and tc_restored at every corner.
