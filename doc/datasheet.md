# REMBAR 1.2 V bandgap reference

REMBAR is a micropower bandgap reference for a battery-powered radio SoC in SKY130. It delivers about 1.2 V on its vref pin from a 2.1 to 3.6 V battery and holds it while the power amplifier's bursts pull the battery around, from -40 to 125 C, on about 11 uA. The bandgap core does not run from the battery. A pre-regulator makes the core's own 1.75 V rail (vreg), and once the IP is ready the pre-regulator takes Vref itself as its reference, so battery ripple passes two regulation loops before it reaches the pin. The ready pin tells the SoC when Vref is valid and the rail regulates on it.

Vref has no buffer. It can drive up to 1 uA and 1 to 10 pF, which suits the reference inputs of the radio's LDOs, and a heavier load needs a buffer of its own.

## Block diagram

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

The master bias (bias) is a beta multiplier that feeds every block. The start-up reference (startref) is a clamped, filtered divider off the battery, and the pre-regulator (prereg) regulates the rail to 1.458 times whichever reference its steered input pairs follow. The core is a 1:8 pnp pair with ratioed xhigh_po resistors around a PMOS-input amplifier. The ready detector kicks the core out of its zero-current state, hands the pre-regulator over from the divider to Vref, and raises ready_lv once the rail regulates on Vref. The level shifters (levels) bring pd into the battery domain and ready_lv out to the dvdd domain.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vbat | supply | 2.1 to 3.6 V | Battery |
| dvdd | supply | 1.62 to 1.98 V | Logic supply of pd and ready |
| vss | ground | | Substrate and ground |
| pd | input | dvdd | Power-down, active high. With dvdd absent the IP runs |
| ready | output | dvdd | High when Vref is valid and the rail regulates on it |
| vref | output | vreg | 1.2 V, 0 to 1 uA and 1 to 10 pF load, no buffer |

## Operating conditions

| Condition | Range or verified case |
|---|---|
| Battery (vbat) | 2.1 to 3.6 V |
| Logic supply (dvdd) | 1.62 to 1.98 V, or absent |
| Temperature | -40 to 125 C |
| Load on vref | 0 to 1 uA, 1 to 10 pF |
| Battery steps after ready | 3.6 to 2.1 V (1.5 V in 1 us) and 3.6 to 3.3 V, with 1 and 10 us edges |
| Battery ramp at power-up | 10 us, 100 us and 1 ms from 0 V |

Every figure below is given at three corners:

| Corner | Process | vbat | dvdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| typical | tt | 3.3 V | 1.8 V | 27 C | typical |
| slow_cold | ss | 2.1 V | 1.62 V | -40 C | high |
| fast_hot | ff | 3.6 V | 1.98 V | 125 C | low |

## Electrical characteristics

The figures come from one run of the project's CI on commit d7168d5 (`signoff run signoff/rembar.toml`, the run whose results table is in the README); earlier CI runs on commits ef04ae1 (before the model and the control logic were added) and b2bf3f3 printed the same transistor figures. Every bench of that run simulates the extracted bandgap core (capacitance only) with the other leaves as schematics. Min and Max are taken over the three corners and Typ is the typical corner. Where a bench prints several cases (load cases, battery steps, ramps), the worst case of each corner is used, and a range in the Typ column spans the typical corner's cases. A limit marked "own" is the project's own bar, beyond the specification.

### Reference

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Vref | after ready, 10 pF, no load | 1.224 | 1.228 | 1.228 | V | 1.14 to 1.28, 1.17 to 1.25 at typical |
| Temperature coefficient | box method, -40 to 125 C, ready state | 18.9 | 30.2 | 35.1 | ppm/C | 60 |
| Temperature coefficient, resistor coefficients restored | as above, xhigh_po bodies with their tc1 and tc2 | 32.5 | 34.5 | 45.6 | ppm/C | 60 (own) |
| Vref sigma, untrimmed | 40 fixed-seed mismatch samples at typical | | 5.28 | | mV | 12 |
| Load regulation | 0 to 1 uA | 1.14 | 1.14 | 1.78 | mV | 3 |
| Load regulation, resistor coefficients restored | 0 to 1 uA | 1.13 | 1.13 | 2.25 | mV | 3 (own) |
| Output noise | 10 Hz to 100 kHz | 464 | 542 | 617 | uV rms | |
| Output noise with the resistor bodies' thermal noise | 10 Hz to 100 kHz | 488 | 562 | 584 | uV rms | |

ngspice drops the temperature coefficient and the thermal noise of the res_xhigh_po body. The rows marked "restored" and the second noise row run on a linear copy of that resistor with the kit's coefficients, so they include what ngspice leaves out (see The 2 kohm/sq poly resistor in ngspice, doc/kit-res-xhigh-po.md).

### Supply rejection

PSRR is vref over vbat, taken in the ready state at every combination of 1 and 10 pF with 0 and 1 uA on vref.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| PSRR at 1 kHz | small signal | -104.2 | -102.6 | -65.5 | dB | -60 |
| PSRR at 10 kHz | small signal | -75.6 | -71.8 | -47.4 | dB | |
| PSRR at 10 kHz | 50 mV ripple, transient | -75.6 | -71.8 | -45.8 | dB | |
| PSRR at 10 MHz | small signal | -71.7 | -70.5 | -68.9 | dB | -30, stretch -40 |
| Worst PSRR | 10 Hz to 100 MHz | -40.6 | -40.6 | -37.7 | dB | -30 (own) |
| On-chip MIM capacitance | | 20.69 | 23.34 | 26.14 | pF | 30 |

### Supply current

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Supply current after ready | vbat plus dvdd, no load, 3.3 V and 27 C at each process corner | 9.33 | 10.75 | 12.67 | uA | 16 |
| Power-down current | pd high, fast_hot only | | | 6.24 | nA | 100 (stretch) |

### Start-up and ready

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Ready time | from the start of a 10 us battery ramp | 82.2 | 103.6 | 219.4 | us | 300 |
| Vref settled before ready | Vref within 1% of its final value, ahead of ready | 32.7 | 32.7 | 69.5 | us | 0 or more |
| Ready time after the battery reaches 2.1 V | 100 us and 1 ms ramps | -14.8 | -10.6 to 90.2 | 199.3 | us | 300 (own) |
| Ready time after a pd release | pd released after ready and just before it | 73.8 | 85.9 to 86.1 | 163.0 | us | 300 (own) |
| Rail after ready | | 1.782 | 1.790 | 1.790 | V | 1.6 to 1.9 |
| Rail on the start-up reference | battery 2.1 to 3.6 V | 1.664 | 1.705 to 1.746 | 1.746 | V | 1.5 to 1.95, own 1.85 |
| Highest rail during start-up and after a pd release | | 1.782 | 1.790 | 1.790 | V | 1.95 (own) |
| Vref error with ready high | 100 us and 1 ms ramps | 0.057 | 0.064 | 0.141 | % | 1 (own) |
| Divider current after ready | share of its current before ready | 1.2e-5 | 2.2e-5 | 6.6e-5 | | 0.01 |
| Master bias settled within 10% | from the start of the ramp | 8.1 | 13.8 | 21.4 | us | 30 |

A negative ready time on the ramps means that ready rose on the slow ramp before the battery reached 2.1 V, with the rail and Vref already in their bands. The 10 ms battery ramp is too long for CI and was run by `make -j3 ramps-long` on commit b2bf3f3 (records/ramps_long-*.txt): ready rose once at each corner, 592, 881 and 570 us before the battery reached 2.1 V at typical, slow_cold and fast_hot, the rail stayed between 1.694 and 1.791 V with ready high, and Vref was within 0.055, 0.175 and 0.105% of its final value with ready high.

### Battery events

The burst bench steps the battery from 3.6 V to 2.1 V and to 3.3 V with 1 and 10 us edges, holds each low level for 50 us, and loads vref with 10 pF and 1 uA. The brown-out bench drops the battery to 1.6 V for 20 us and for 1 ms with 1 us edges.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Rail through the bursts | after ready | 1.730 | 1.748 to 1.838 | 1.842 | V | 1.5 to 1.95 (own) |
| Largest Vref excursion | from its value before each step | 4.77 | 5.74 | 7.70 | mV | 12 (own) |
| Falls of ready | over the bursts | 0 | 0 | 0 | | 0 (own) |
| Highest rail after a brown-out | | 1.782 | 1.790 | 2.046 | V | 1.95 (own), missed at slow_cold |
| Rising edges of ready per return | | 1 | 1 | 2 | | 1 (own), missed at slow_cold |
| Vref error with ready high after a brown-out | | 0.10 | 0.10 | 17.3 | % | 1 (own), missed at slow_cold |
| Ready back after a brown-out | | 22.7 | 60.3 to 74.6 | 136.0 | us | 300 (own) |

### Stability

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Pre-regulator phase margin | 0 and 1 uA | 61.5 | 65.9 | 68.2 | deg | 45 |
| Core amplifier phase margin | 0 and 1 uA | 57.4 | 65.8 | 71.1 | deg | 45 |
| Start-up reference clamp phase margin | battery at 2.1 and 3.6 V | 66.6 | 68.4 to 84.1 | 86.7 | deg | 45 (own) |

## Start-up and power-down

With pd low, the IP starts by itself when the battery comes up. The master bias starts first, and the start-up reference then rises through its 20 us filter, so the rail comes up softly to between 1.5 and 1.95 V whatever the battery voltage. A kick current pulls the core out of its zero-current state. When Vref passes about 75% of its final value the kick ends and a current-starved delay starts. At the end of the delay the pre-regulator is handed over to Vref, the divider and every start-up branch are switched off, and the rail settles at 1.458 times Vref (about 1.79 V). Ready rises only after that, once the rail regulates on Vref with the pass device out of dropout. At typical, ready rises about 104 us after the start of a 10 us battery ramp, and Vref has been within 1% of its final value for about 33 us by then.

After ready, a battery that leaves its range or a rail that falls under about 1.45 V drops ready at once and discharges the start-up reference. When the battery is back in range, the IP restarts by itself through the soft start, and ready rises again without any action from the SoC. A burst inside the battery range leaves ready high.

Setting pd high turns every block off, discharges the rail and the delay capacitor and holds ready low. The IP then draws a few nanoamps (6.24 nA at fast_hot). Releasing pd is a fresh start-up, with ready back within 74 to 163 us. When dvdd is absent from power-up, pd reads as low and the IP runs, so the reference is available before the logic supply.

Note that the SoC should treat Vref as valid only while ready is high. Vref is within its band well before ready, but the rail is not regulated on Vref until ready rises.

## Control logic

rembar_ctrl (rtl/rembar_ctrl.sv) is the synthesisable logic that the SoC puts beside the IP in its always-on domain, on the 32.768 kHz clock. It drives pd from an enable bit, brings ready back through a two-flop synchroniser, and raises sticky faults when the IP does not start within a programmed number of cycles or loses ready while it should be running. Reset leaves enable set, so the reference starts while the SoC is still held in reset. After enable is cleared, pd stays high until the synchronised ready is low, and only then is a new enable honoured, so a short enable drop restarts the IP cleanly and never raises a false fault. The registers sit on a simple bus with one write strobe and a combinational read.

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 enable | read, write | 1 | The IP runs while enable is set |
| 1 | TIMEOUT | 15:0 cycles | read, write | 16 (488 us) | Cycles from pd falling until ready must be seen, 0 turns the check off; a value written during a start takes effect at once |
| 2 | STATUS | 0 ready | read only | 0 | Synchronised ready |
| 2 | STATUS | 1 start_fault | read, write 1 to clear | 0 | Ready was not seen within TIMEOUT cycles |
| 2 | STATUS | 2 drop_fault | read, write 1 to clear | 0 | Ready fell while the IP was running with enable set |
| 2 | STATUS | 3 pd | read only | 0 | Present state of the pd pin |

In the CI run on commit d7168d5 the logic bench around the model reported 0 failures and the reset test 0 unknown outputs, and the stock OpenROAD flow on sky130hd, timed at its slow and fast Liberty corners with a 5% derate, left 18307 ns of setup slack, 0.2094 ns of hold slack and no routing violation. The fault output is the OR of the two fault bits, for an interrupt. A brown-out longer than TIMEOUT raises both faults, and the IP becomes ready again by itself when the battery returns. Control logic (doc/control_logic.md) gives the pins, the sequencer and its verification.

## Typical performance

The plots below come from single-bench runs made with `signoff sim signoff/rembar.toml BENCH --corner CORNER --out build/sim/BENCH-CORNER`, not from the CI run of the tables above. Like every bench of signoff/rembar.toml, they simulate the extracted bandgap core (capacitance only) with the other leaves as schematics. The figures these runs printed agree with the tables above, and the largest difference is in PSRR at 10 MHz at typical (-70.447 dB here against -70.5 dB). `make datasheet DATASHEET_RUNS="..."` redraws them from any such run folders, and plain `make datasheet` redraws them from the folder that `signoff run signoff/rembar.toml` leaves.

![Vref against temperature](plots/vref_temperature.png)

Vref against temperature at the three corners, each point settled in the ready state with no load. Runs of the tc bench at typical and slow_cold on commit aa7cef7 and at fast_hot on commit 02baa9f (the tc bench is the same in both), extracted core. These runs printed 30.2, 35.1 and 18.9 ppm/C.

![PSRR against frequency](plots/psrr.png)

PSRR from vbat to vref with 10 pF and 1 uA on vref at the three corners. Runs of the psrr bench at typical, slow_cold and fast_hot on commit 02baa9f, extracted core.

![Start-up from a battery ramp](plots/startup.png)

Start-up from a 10 us battery ramp with zero initial conditions at typical, with 10 pF and no load on vref. Run of the startup bench at typical on commit 02baa9f, extracted core. That run printed Vref 1.2281 V, ready at 103.6 us and 10.75 uA after ready.

![Battery bursts](plots/burst.png)

Battery bursts at typical after ready, from 50 us before the first step: 3.6 to 2.1 V with 1 us and then 10 us edges, and 3.6 to 3.3 V with 1 us and then 10 us edges. Run of the burst bench at typical on commit 02baa9f, extracted core. That run printed a largest Vref excursion of 5.74 mV, a rail from 1.748 to 1.838 V and no fall of ready.

## Layout

The bandgap core (rembar_core) is the only drawn block so far. It measures 430.74 by 87.05 um (37,467 um2) and is drawn by a Magic script from the kit's device generators. Its floorplan, labels and core-alone results are described in Bandgap core layout (doc/layout.md). The other leaves are not drawn yet, so the area of the whole IP is not known.

![rembar_core layout](rembar_core_layout.png)

## Views

| View | Where | Status |
|---|---|---|
| Leaf subcircuits | cells/rembar_*.spice | hand-written, simulated as schematics |
| Top levels | netlist/rembar.spice, netlist/rembar_open.spice (loops brought out) | hand-written |
| Layout of the core | layout/rembar_core.tcl, which builds build/layout/rembar_core.gds (`make layout`) | DRC clean and LVS matched |
| Extracted core, capacitance only | `signoff extract signoff/rembar_core.toml rembar_core` | used by every bench |
| Real-number model (rembar_model) | model/rembar_model.sv, parameters in model/params/ | generated per corner by the model bench |
| Control logic (rembar_ctrl) | rtl/rembar_ctrl.sv, flow/ for the stock OpenROAD flow on sky130hd | synthesisable SystemVerilog, checked in Icarus around the model |

The GDS and the extracted netlist are built from the script and are not kept in the repository.

## Real-number model

rembar_model (model/rembar_model.sv) stands in for the IP in the SoC's logic simulation. It has the IP's pins, with vbat, dvdd, vss and vref as real values, and runs in Icarus Verilog with `iverilog -g2012`. Its Vref follows a fitted polynomial in temperature with its rail, battery and load sensitivities, its battery rejection is two zero-pole sections fitted to the AC response, and it runs the start-up sequence, the drop of ready on a brown-out and the restart through the soft start. The parameters of each corner are written by the model bench from block simulations at that corner, and model/params/ holds the generated copies for typical, slow_cold and fast_hot, which a bench passes as `+rembar_params=FILE`. Real-number model (doc/model.md) gives the equations, the fit and the limits.

The model bench compares the model with the whole IP's transistors at seven temperatures and battery voltages that the fit did not use. In `signoff sim signoff/rembar.toml model` runs at each corner on commit b8e293f, the largest difference in Vref was 0.087 mV at typical, 0.068 mV at slow_cold and 0.37 mV at fast_hot, against a limit of 1.5 mV. The model's Vref at 27 C was 1.2279, 1.2288 and 1.2272 V, and its ready time after the 10 us ramp 103.7, 216.6 and 78.3 us, where the transistors gave 103.6, 216.6 and 82.1 us. The CI run on commit d7168d5 printed the same model figures: a largest difference of 0.0865, 0.0675 and 0.373 mV, a model Vref of 1.2279, 1.2288 and 1.2272 V and a model ready time of 103.7, 216.6 and 78.3 us at typical, slow_cold and fast_hot. In the same run, the ready detector's delay capacitor planted five times too large moved the model's ready time at slow_cold to 354.7 us, past the 300 us limit, and the model_ready_time row caught it.

## Limitations

- At slow_cold, after the 1 ms brown-out to 1.6 V, the rail reaches 2.046 V when the battery returns, ready rises twice and Vref is off by 17% with ready high. Every brown-out at typical and fast_hot meets its rows (Design review, DR-20, in doc/design_review.rst).
- If dvdd is removed while pd is high, the IP stays powered down until dvdd returns with pd low (see pd_hv stays high when dvdd is removed during power-down, doc/failures/levels-dvdd-removal.md).
- In a run on commit ef04ae1, the start-up in 40 fixed-seed mismatch samples (20 at slow_cold, 20 at fast_hot) became ready in 71.9 to 273.1 us, so the slowest slow_cold sample has only 27 us left to the 300 us limit.
