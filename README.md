# REMBAR

REMBAR is a micropower 1.2 V bandgap reference for a battery-powered radio SoC, built in SKY130. It holds its output while the power amplifier's bursts pull a 2.1 to 3.6 V battery around, from -40 to 125 C, within 16 uA. The bandgap core does not run from the battery. A pre-regulator makes the core's own 1.75 V rail, and once the IP has handed over, that pre-regulator takes the core's own output as its reference, so battery ripple has to pass two loops before it reaches Vref. Until then the pre-regulator follows a clamped, filtered divider off the battery. The ready detector hands over when Vref is past its threshold with the rail and battery in range, shuts the divider and every start-up branch off, and raises the ready pin only once the rail regulates on Vref with the pass device out of dropout.

```
                 +------------+  vdiv   +------------------+  vreg
 vbat -----+---->|  startref  |----+--->| prereg           |------+-------------+
           |     +------------+    |    |  vdiv pair --+   |      |             |
           |     +------------+    |    |  vref pair --+-sel      v             v
           +---->|  softstart |----+    +------------------+  +---------+  +----------+
           |     | park, reset|<-- discharge    ^ pass_gate ^  |  core   |  |  ready   |
           |     +------------+                 +-----------|->| 1:8 pnp |->| detector |--> handover
           |     +------------+                             |  | + amp   |<-|  + kick  |--> ready_lv
           +---->|    bias    |==> bias to every block      |  +----+----+  +----------+
           |     +------------+                             |       |
           |     +------------+  pd_hv, start_hv            |       |
           +---->|   levels   |<-- handover, ready_lv       +-------+-----> vref (pin)
 dvdd ---------->|            |
 pd (pin) ------>|            |--> ready (pin)
                 +------------+
```

A power-amplifier burst moves the battery by up to 1.5 V in 1 us. The pass device is a mirror of a diode-connected finger at the battery, driven through a current that a limiter bounds, so its gate follows the battery and its current cannot run away, and the master bias keeps its cascoded mirrors still through the edge. A battery that leaves its range, or a rail that falls under about 1.45 V, drops ready at once and discharges the start-up reference, which then recharges through its 20 us filter, so the rail comes back through the soft start. After the hand-over the start-up reference is parked on Vref, so a later drop of ready finds it where Vref was.

The SoC drives pd and watches ready through the control logic rembar_ctrl (rtl/), and simulates the IP in its logic benches through the real-number model rembar_model (model/), fitted at each corner by the model bench. The datasheet for integration is doc/datasheet.md.

## Results

Every figure below was printed by one run of `bash .ci/run` on a clean clone of commit d7168d5 with an empty HOME (`signoff run signoff/rembar.toml` inside it). typical is tt, 3.3 V, 27 C; slow_cold is ss, 2.1 V, -40 C with high resistors and capacitors; fast_hot is ff, 3.6 V, 125 C with low ones. Every bench simulates the extracted bandgap core (capacitance only) with the other leaves as schematics. Where a bench prints several cases, the range is shown. The project's own rows are marked "own". That run ended in SIGNOFF OPEN with 51 of 55 items met: every row is met at every corner except the four rows of the brown-out at slow_cold, which stand in signoff/pending.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Vref after ready (V) | 1.17 to 1.25 at typical, 1.14 to 1.28 | 1.228 | 1.228 | 1.224 | startup |
| Ready after the battery ramp starts (us) | 300 | 103.6 | 219.4 | 82.2 | startup |
| Ready after Vref is within 1% (us) | 0 or more | 32.7 | 69.5 | 36.9 | startup |
| Divider current after ready, share of before | 0.01 | 2.2e-5 | 6.6e-5 | 1.2e-5 | startup |
| Rail after ready (V) | 1.6 to 1.9 | 1.790 | 1.790 | 1.782 | startup |
| Supply current after ready, no load, 3.3 V, 27 C (uA) | 16 | 10.75 | 9.33 | 12.67 | startup |
| Rail on the start-up reference, 2.1 to 3.6 V battery (V) | 1.5 to 1.95, own 1.85 | 1.705 to 1.746 | 1.689 to 1.738 | 1.664 to 1.722 | startrail |
| Master bias within 10% (us) | 30 | 13.8 | 21.4 | 8.1 | bias |
| PSRR at 1 kHz (dB) | -60 | -102.6 | -65.5 | -104.2 | psrr |
| PSRR at 10 MHz (dB) | -30, stretch -40 | -70.5 | -71.7 | -68.9 | psrr |
| Worst PSRR, 10 Hz to 100 MHz (dB) | own -30 | -40.6 | -37.7 | -39.5 | psrr |
| PSRR at 10 kHz, small signal (dB) | | -71.8 | -47.4 | -75.6 | psrr |
| PSRR at 10 kHz, 50 mV ripple transient (dB) | | -71.8 | -45.8 | -75.6 | ripple |
| MIM capacitance (pF) | 30 | 23.34 | 26.14 | 20.69 | mim |
| Temperature coefficient, box, -40 to 125 C (ppm/C) | 60 | 30.2 | 35.1 | 18.9 | tc |
| The same, resistors with their coefficient (ppm/C) | own 60 | 34.5 | 32.5 | 45.6 | tc_restored |
| Vref sigma, 40 mismatch samples at typical (mV) | 12 | 5.28 | | | mismatch |
| Vref change for 0 to 1 uA (mV) | 3 | 1.14 | 1.78 | 1.67 | loadreg |
| The same, resistors with their coefficient (mV) | own 3 | 1.13 | 2.25 | 1.28 | loadreg_restored |
| Pre-regulator phase margin (deg) | 45 | 65.9 | 68.2 | 61.5 | loop |
| Core phase margin (deg) | 45 | 65.8 | 71.1 | 57.4 | loop |
| Output noise, 10 Hz to 100 kHz (uV rms) | | 542 | 464 | 617 | noise |
| The same with the resistor bodies' thermal noise (uV rms) | | 562 | 488 | 584 | noise |
| Power-down current (nA) | stretch 100 at fast_hot | | | 6.24 | pd |
| Highest rail during start-up (V) | own 1.95 | 1.790 | 1.790 | 1.782 | startup |
| Vref change for a 1.50 to 1.87 V rail step (mV) | own 1 | 0.11 to 0.15 | 0.09 to 0.17 | 0.22 to 0.28 | railstep |
| Ready after a pd release (us) | own 300 | 85.9 to 86.1 | 161.8 to 163.0 | 73.8 to 73.9 | restart |
| Highest rail after a pd release (V) | own 1.95 | 1.790 | 1.790 | 1.782 | restart |
| Battery bursts: rail (V) | own 1.5 to 1.95 | 1.748 to 1.838 | 1.752 to 1.842 | 1.730 to 1.828 | burst |
| Battery bursts: largest Vref excursion (mV) | own 12 | 5.74 | 4.77 | 7.70 | burst |
| Battery bursts: falls of ready | own 0 | 0 | 0 | 0 | burst |
| Ramps of 100 us and 1 ms: rail with ready high (V) | own 1.5 to 1.95 | 1.701 to 1.791 | 1.696 to 1.790 | 1.693 to 1.783 | ramps |
| Ramps: Vref error with ready high (%) | own 1 | 0.064 | 0.057 | 0.141 | ramps |
| Ramps: ready after the battery reaches 2.1 V (us) | own 300 | -10.6 to 90.2 | 69.6 to 199.3 | -14.8 to 63.1 | ramps |
| Brown-outs of 20 us and 1 ms: highest rail (V) | own 1.95 | 1.790 | 2.046 (missed) | 1.782 | brownout |
| Brown-outs: rising edges of ready per return | own 1 | 1 | 2 (missed) | 1 | brownout |
| Brown-outs: Vref error with ready high (%) | own 1 | 0.10 | 17.3 (missed) | 0.17 | brownout |
| Brown-outs: ready back (us) | own 300 | 60.3 to 74.6 | 22.7 to 136.0 | 45.3 to 61.9 | brownout |
| vdiv at a re-arm (V) | own 1.039 to 1.327 | 1.170 | 1.167 | 1.163 | rearm |
| Ready back after a re-arm (us) | own 300 | 44.3 | 78.8 | 37.2 | rearm |
| Start-up reference clamp, phase margin at 2.1 and 3.6 V (deg) | own 45 | 68.4 to 84.1 | 78.9 to 83.0 | 66.6 to 86.7 | clamp_loop |
| Model against transistors, largest Vref difference (mV) | 1.5 | 0.087 | 0.068 | 0.373 | model |
| Model Vref at 27 C, 3.3 V, no load (V) | own 1.14 to 1.28 | 1.2279 | 1.2288 | 1.2272 | model |
| Model ready after the 10 us battery ramp (us) | own 300 | 103.7 | 216.6 | 78.3 | model |
| Control logic bench around the model, failures | 0 | 0 | | | logic |
| Control logic outputs unknown after reset | 0 | 0 | | | logic |
| Control logic setup slack, slow and fast Liberty corners, 5% derate (ns) | 0 or more | 18307 | | | flow |
| Control logic hold slack, the same (ns) | 0 or more | 0.2094 | | | flow |
| Control logic detailed routing violations | 0 | 0 | | | flow |

A negative ramp time means that ready rose before the battery reached 2.1 V on the slow ramp, with the rail and Vref already in their bands. The brown-out at slow_cold is a fault of the circuit (doc/design_review.rst, DR-20). Every start-up of the whole IP runs with solver steps of at most 0.1 us, and the tc bench starts the IP once at the corner's temperature and then steps the temperature out to each end of the range, so each point is the ready state warmed or cooled from the one before (doc/failures/start-up-step-limit.md, tc-start-up-per-temperature.md).

The logic and flow benches have no transistor corner: the logic bench and reset test run rembar_ctrl around the model in Icarus, and the flow times the slow and fast Liberty corners of sky130hd in one run, so their figures stand in the typical column. The core alone is signed off by `signoff run signoff/rembar_core.toml`, which ended in SIGNOFF PASS in the same CI run: DRC clean in KLayout's deck and Magic's rules, LVS match, and Vref of the core alone from 1.2202 to 1.2280 V at its three corners on the extracted netlist (doc/layout.md). The same run caught the four planted faults: a slipped digit in the pre-regulator's divider (caught by rail_ready), control logic that honours a new enable before ready has fallen (logic_bench), and the ready detector's delay capacitor drawn five times too large (model_ready_time at slow_cold), 3 of 3 in 277 s; and the drawn core's mirror cells abutted under the tap spacing (DRC), 1 of 1. The project's own tests gave 320 passed and 0 failed. The spec stage took 1598 s, and the whole run 32 minutes on the 8 cores of this machine. An earlier CI run on commit b2bf3f3, before the control logic's timeout change, printed the same figures except a hold slack of 0.2065 ns.

ngspice drops the temperature coefficient and the thermal noise of the res_xhigh_po body (doc/kit-res-xhigh-po.md). The locked tc and noise rows run on the kit's model as ngspice runs it, and tc_restored, loadreg_restored and the noise bench's second figure run on a linear copy of the resistor with the kit's coefficients (benches/common/res_xhigh_po_linear.spice). What is not built or not met stands in signoff/pending.

## Views

| View | Where | Made by |
|---|---|---|
| Leaf subcircuits, hand-written | cells/rembar_*.spice | |
| Top levels | netlist/rembar.spice, netlist/rembar_open.spice | |
| Layout of the bandgap core | build/layout/rembar_core.gds | `make layout` from layout/rembar_core.tcl, a Magic script on the kit's device generators (doc/layout.md) |
| Extracted core, capacitance only | build/signoff/ | `signoff extract signoff/rembar_core.toml rembar_core`, and every signoff run |
| Picture of the layout | doc/rembar_core_layout.png | `make layout-png` |
| Real-number model | model/rembar_model.sv, model/params/*.txt | the parameter files are generated by `make model-params` from the model bench at each corner (doc/model.md) |
| Control logic | rtl/rembar_ctrl.sv, flow/ | hand-written SystemVerilog, taken through the stock OpenROAD flow on sky130hd by `make flow` (doc/control_logic.md) |
| Datasheet and its plots | doc/datasheet.md, doc/plots/*.png | plots by `make datasheet` from the run folders that signoff leaves |

Every bench of the IP simulates the extracted core and the other leaves as schematics. signoff/rembar_core.toml signs the core off alone: DRC with KLayout's deck and Magic's rules, LVS with netgen, and Vref of the core from its rail at three corners of its own on the extracted netlist.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vbat | supply | 2.1 to 3.6 V | Battery |
| dvdd | supply | 1.62 to 1.98 V | Logic supply of pd and ready |
| vss | ground | | Substrate and ground |
| pd | input | dvdd | Power-down, active high. With dvdd absent the IP runs |
| ready | output | dvdd | High when Vref is valid and the rail regulates on it |
| vref | output | vreg | 1.2 V, 0 to 1 uA and 1 to 10 pF load, no buffer |

## Getting started

On a fresh machine with the tools below, two commands do everything. The first draws the core and runs the main job, a start-up of the whole IP from a battery ramp at the typical corner, and prints Vref, the ready time and the supply current. The second runs the project's own tests and the whole sign-off of both configurations.

```
make
make test
```

Runs too long for CI are make targets whose results are kept in records/, failures too: `make crossings` (each block's shortest bench at the crossings of the specification's ranges, `make -j4 crossings` runs four at once), `make startup-mismatch` (the whole IP from the 10 us ramp in 20 fixed-seed mismatch samples at slow_cold and fast_hot), `make ramps-long` (the 10 ms battery ramp at the three corners, `make -j3 ramps-long` runs them at once), `make clamp` (the start-up reference alone over the battery range) and `make burst-train` (the real-number model through 200 radio frames of battery bursts, held to the limits of the burst bench's rows and failing on a miss, records/burst-train.txt). `make logic`, `make flow` and `make datasheet` run the logic bench, the OpenROAD flow and the datasheet's plots on their own. The start-up in mismatch was rerun on commit ef04ae1 (the same command as `make startup-mismatch` with seven runs at once): all 40 samples became ready, from 71.9 to 273.1 us, with Vref from 1.2123 to 1.2382 V and the rail at most 1.864 V, so the slowest slow_cold sample leaves only 27 us to the 300 us limit. The 10 ms ramp was rerun on commit b2bf3f3 by `make -j3 ramps-long`, in 21, 22 and 51 minutes at typical, slow_cold and fast_hot beside the CI run: at each corner ready rose once, before the battery reached 2.1 V (592, 881 and 570 us before it at typical, slow_cold and fast_hot), the rail stayed between 1.694 and 1.791 V with ready high and peaked at 1.791 V, and Vref was within 0.055, 0.175 and 0.105% of its final value with ready high. The crossings in records/ were run before the present pre-regulator and soft start, and signoff/pending says what they found.

## Tools

The project needs ngspice 45, Tcl 8.6, GNU make, patch, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit (sky130A) under `$PDK_ROOT`. `make datasheet` also needs gnuplot (Debian's gnuplot-nox), which nothing else uses. Sign-off is `signoff`, which runs the benches of signoff/rembar.toml and signoff/rembar_core.toml at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not built yet. .ci/run installs the Debian packages that are missing and runs `make test`.
