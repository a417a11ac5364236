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

## Results

Every figure below was printed by one run of `bash .ci/run` on a clean clone of commit 19e1fe7 (`signoff run signoff/rembar.toml` inside it). typical is tt, 3.3 V, 27 C; slow_cold is ss, 2.1 V, -40 C with high resistors and capacitors; fast_hot is ff, 3.6 V, 125 C with low ones. Every bench simulates the extracted bandgap core (capacitance only) with the other leaves as schematics. Where a bench prints several cases, the range or the worst is shown. The own rows added with this revision are marked "own". That run ended in SIGNOFF FAIL. The rows it missed are named in the last column, and the ones that were met before this revision (tc, vref_sigma and the two phase margins) are regressions that must be mended before a release.

| Figure | Limit | typical | slow_cold | fast_hot | Bench | Run's verdict |
|---|---|---|---|---|---|---|
| Vref after ready (V) | 1.17 to 1.25 at typical, 1.14 to 1.28 | 1.228 | 1.228 | 1.224 | startup | met |
| Ready after the battery ramp starts (us) | 300 | 99.1 | 194.0 | 87.6 | startup | met |
| Ready after Vref is within 1% (us) | 0 or more | 34.6 | 60.3 | 43.1 | startup | met |
| Divider current after ready, share of before | 0.01 | 2.2e-5 | 6.6e-5 | 1.2e-5 | startup | met |
| Rail after ready (V) | 1.6 to 1.9 | 1.780 | 1.789 | 1.758 | startup | met |
| Supply current after ready, no load, 3.3 V, 27 C (uA) | 16 | 10.78 | 9.35 | 12.72 | startup | met |
| Rail on the start-up reference, 2.1 to 3.6 V battery (V) | 1.5 to 1.95, own 1.85 | 1.705 to 1.744 | 1.689 to 1.743 | 1.660 to 1.707 | startrail | met |
| Master bias within 10% (us) | 30 | 13.8 | 21.5 | 8.1 | bias | met |
| PSRR at 1 kHz (dB) | -60 | -102.7 | -65.5 | -104.1 | psrr | met |
| PSRR at 10 MHz (dB) | -30, stretch -40 | -65.0 | -69.1 | -64.3 | psrr | met |
| Worst PSRR, 10 Hz to 100 MHz (dB) | own -30 | -42.6 | -38.6 | -40.3 | psrr | met |
| PSRR at 10 kHz, small signal (dB) | | -72.2 | -47.5 | -76.0 | psrr | |
| PSRR at 10 kHz, 50 mV ripple transient (dB) | | -72.2 | -45.8 | -76.0 | ripple | |
| MIM capacitance (pF) | 30 | 22.73 | 25.46 | 20.14 | mim | met |
| Temperature coefficient, box, -40 to 125 C (ppm/C) | 60 | no value | | | tc | missed: at typical the 100 C transient ended with Vref at -0.64 V |
| Temperature coefficient, resistors with their coefficient (ppm/C) | own 60 | 34.5 | 32.5 | 45.6 | tc_restored | met |
| Vref sigma, 40 mismatch samples (mV) | 12 | no value | | | mismatch | missed: 2 of 40 samples end with ready low |
| Vref change for 0 to 1 uA (mV) | 3 | 1.14 | 1.78 | 1.67 | loadreg | met |
| The same, resistors with their coefficient (mV) | own 3 | 1.13 | 2.25 | 1.29 | loadreg_restored | met |
| Pre-regulator and core phase margin (deg) | 45 | | | | loop | missed: the start-up at slow_cold, 1 pF, 3.6 V ends with ready low |
| Output noise, 10 Hz to 100 kHz (uV rms) | | 543 | 465 | 618 | noise | |
| The same with the resistor bodies' thermal noise (uV rms) | | 563 | 489 | 585 | noise | |
| Power-down current (nA) | stretch 100 at fast_hot | | | 6.87 | pd | met |
| Highest rail during start-up (V) | own 1.95 | 1.780 | 1.789 | 1.758 | startup | met |
| Vref change for a 1.50 to 1.87 V rail step (mV) | own 1 | 0.11 to 0.15 | 0.09 to 0.17 | 0.22 to 0.28 | railstep | met |
| Ready after a pd release (us) | own 300 | 86.5 to 87.0 | 148.2 to 150.3 | 78.9 to 79.2 | restart | met |
| Highest rail after a pd release (V) | own 1.95 | 1.780 | 1.789 | 1.758 | restart | met |
| vdiv at a re-arm (V) | own 1.039 to 1.327 | 1.169 | 1.156 | 1.164 | rearm | met |
| Ready back after a re-arm (us) | own 300 | 44.1 | 72.8 | 41.0 | rearm | met |
| Start-up reference clamp, phase margin at 2.1 and 3.6 V (deg) | own 45 | 68.4 to 84.1 | 78.9 to 83.0 | 66.6 to 86.7 | clamp_loop | met |
| Battery bursts: rail, Vref, ready | own 1.5 to 1.95 V, 12 mV, no fall | | | | burst | not judged: the rows lacked a reason for the bench's own battery levels, now given |
| Battery ramps of 100 us and 1 ms | own, see signoff/rembar.toml | met | no value | met | ramps | missed at slow_cold |
| Brown-outs of 20 us and 1 ms | own, see signoff/rembar.toml | no value | no value | met | brownout | missed at typical and slow_cold |

The burst rows were met at every corner in the runs that built the cascoded master bias (`signoff sim signoff/rembar.toml burst`): in the four cases the rail stayed within 1.712 to 1.821 V, Vref moved by at most 5.05, 4.27 and 7.02 mV at typical, slow_cold and fast_hot, and ready never fell. Those runs were made while other leaves were still changing, so they are not this table's run.

The core alone is signed off by `signoff run signoff/rembar_core.toml`, which ended in SIGNOFF PASS when it was run by itself in the same clean clone after the CI run (DRC clean in KLayout's deck and Magic's rules, LVS match of 323 devices and 6 ports, and Vref of the core alone 1.2202 to 1.2280 V at its three corners on the extracted netlist; doc/layout.md). The CI run above stopped before that configuration, because make stopped at the first failing one; make now runs every configuration and fails at the end.

ngspice drops the temperature coefficient and the thermal noise of the res_xhigh_po body (doc/kit-res-xhigh-po.md). The locked tc and noise rows run on the kit's model as ngspice runs it, and tc_restored, loadreg_restored and the noise bench's second figure run on a linear copy of the resistor with the kit's coefficients (benches/common/res_xhigh_po_linear.spice). What is not built or not met stands in signoff/pending.

## Views

| View | Where | Made by |
|---|---|---|
| Leaf subcircuits, hand-written | cells/rembar_*.spice | |
| Top levels | netlist/rembar.spice, netlist/rembar_open.spice | |
| Layout of the bandgap core | build/layout/rembar_core.gds | `make layout` from layout/rembar_core.tcl, a Magic script on the kit's device generators (doc/layout.md) |
| Extracted core, capacitance only | build/signoff/ | `signoff extract signoff/rembar_core.toml rembar_core`, and every signoff run |
| Picture of the layout | doc/rembar_core_layout.png | `make layout-png` |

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

Runs too long for CI are make targets whose results are kept in records/, failures too: `make crossings` (each block's shortest bench at the crossings of the specification's ranges, `make -j4 crossings` runs four at once), `make startup-mismatch` (the whole IP from the 10 us ramp in 20 fixed-seed mismatch samples at slow_cold and fast_hot), `make ramps-long` (the 10 ms battery ramp) and `make clamp` (the start-up reference alone over the battery range).

## Tools

The project needs ngspice 45, Tcl 8.6, GNU make, patch, Magic, netgen, KLayout and the SKY130 kit (sky130A) under `$PDK_ROOT`. Sign-off is `signoff`, which runs the benches of signoff/rembar.toml and signoff/rembar_core.toml at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not built yet. .ci/run installs the Debian packages that are missing and runs `make test`.
