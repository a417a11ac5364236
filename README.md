# REMBAR

REMBAR is a micropower 1.2 V bandgap reference for a battery-powered radio SoC, built in SKY130. It holds its output while the power amplifier's bursts pull a 2.1 to 3.6 V battery around, from -40 to 125 C, within 16 uA. The bandgap core does not run from the battery. A pre-regulator makes the core's own 1.75 V rail, and once the IP is ready that pre-regulator takes the core's own output as its reference, so battery ripple has to pass two loops before it reaches Vref. Until then the pre-regulator follows a clamped divider off the battery, and a ready detector hands over, shuts the divider and every start-up branch off, and raises the ready pin.

```
                 +------------+  vdiv   +------------------+  vreg
 vbat -----+---->|  startref  |-------->| prereg           |------+-------------+
           |     +------------+         |  vdiv pair --+   |      |             |
           |            ^ start_hv      |  vref pair --+-sel      v             v
           |            |               +------------------+  +---------+  +----------+
           |            |                  ^ start_hv   ^ vref |  core   |  |  ready   |
           |     +------------+                         |      | 1:8 pnp |->| detector |--> ready_lv
           +---->|    bias    |==> bias to every block  |      | + amp   |<-|  + kick  |
           |     +------------+                         |      +----+----+  +----------+
           |     +------------+  pd_hv, start_hv        |           |
           +---->|   levels   |<-- ready_lv             +-----------+-----> vref (pin)
 dvdd ---------->|            |
 pd (pin) ------>|            |--> ready (pin)
                 +------------+
```

## Results

Every figure below is a schematic simulation with the kit's models, estimated wire loads and junction areas, printed by `signoff sim signoff/rembar.toml BENCH --corner CORNER` at this revision (typical is tt, 3.3 V, 27 C; slow_cold is ss, 2.1 V, -40 C with high resistors and capacitors; fast_hot is ff, 3.6 V, 125 C with low ones). Where a bench prints a figure for several load cases, the worst is shown. The bandgap core is not drawn yet, so no figure comes from an extracted layout.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Vref after ready (V) | 1.17 to 1.25 at typical, 1.14 to 1.28 | 1.2324 | 1.2310 | 1.2284 | startup |
| Ready after the battery ramp starts (us) | 300 | 90.2 | 171.5 | 55.8 | startup |
| Ready after Vref is within 1% (us) | 0 or more | 32.7 | 35.3 | 17.4 | startup |
| Divider current after ready, share of before | 0.01 | 6.6e-6 | 7.9e-6 | 1.1e-5 | startup |
| Rail after ready (V) | 1.6 to 1.9 | 1.793 | 1.789 | 1.786 | startup |
| Supply current after ready, no load, 3.3 V, 27 C (uA) | 16 | 8.77 | 7.60 | 10.33 | startup |
| Rail on the start-up reference, 2.1 to 3.6 V battery (V) | 1.5 to 1.95 | 1.656 to 1.771 | 1.675 to 1.797 | 1.600 to 1.710 | startrail |
| Master bias within 10% (us) | 30 | 10.6 | 12.0 | 10.3 | bias |
| PSRR at 1 kHz (dB) | -60 | -72.0 | -65.3 | -71.1 | psrr |
| PSRR at 10 kHz, small signal (dB) | | -51.6 | -47.3 | -54.0 | psrr |
| PSRR at 10 kHz, 50 mV ripple transient (dB) | | -53.4 | -53.8 | -54.8 | ripple |
| PSRR at 10 MHz (dB) | -30, stretch -40 | -74.3 | -72.9 | -75.9 | psrr |
| MIM capacitance (pF) | 30 | 24.10 | 26.99 | 21.36 | mim |
| Temperature coefficient, box, -40 to 125 C (ppm/C) | 60 | 24.0 | 27.5 | 15.1 | tc |
| Vref sigma, 40 mismatch samples (mV) | 12 | 5.05 | | | mismatch |
| Vref change for 0 to 1 uA (mV) | 3 | 1.47 | 2.51 | 1.91 | loadreg |
| Pre-regulator phase margin (deg) | 45 | 69.5 | 70.8 | 67.9 | loop |
| Core phase margin (deg) | 45 | 65.8 | 70.4 | 58.7 | loop |
| Output noise, 10 Hz to 100 kHz (uV rms) | | 552 | 472 | 631 | noise |
| Power-down current (nA) | stretch 100 at fast_hot | 0.15 | 0.08 | 5.69 | pd |
| Highest rail during start-up (V) | 1.95 | 1.793 | 1.789 | 1.786 | startup |
| Vref change for a 1.50 to 1.87 V rail step (mV) | 1 | 0.21 | 0.38 | 0.29 | railstep |
| Ready after a pd release (us) | 300 | 95.6 | 147.0 | 59.9 | restart |
| Highest rail after a pd release (V) | 1.95 | 1.793 | 1.789 | 1.786 | restart |

The loop margins cover 2.1 and 3.6 V, 1 and 10 pF and 0 and 1 uA of load; the supply rejection covers 1 and 10 pF at 0 and 1 uA. The last four rows are the project's own. Note that ngspice drops the temperature coefficient and the thermal noise of the res_xhigh_po body (doc/kit-res-xhigh-po.md), so the temperature coefficient above is that of the kit's model as ngspice runs it, with temperature-independent resistors, and the noise figure reads low. The noise bench also counts the fully-on 5 V switches whose noise the kit leaves undefined. What is not built yet, the control logic, the model, the core's layout and the planted faults among it, stands in signoff/pending.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vbat | supply | 2.1 to 3.6 V | Battery |
| dvdd | supply | 1.62 to 1.98 V | Logic supply of pd and ready |
| vss | ground | | Substrate and ground |
| pd | input | dvdd | Power-down, active high. With dvdd absent the IP runs |
| ready | output | dvdd | High when Vref is valid |
| vref | output | vreg | 1.2 V, 0 to 1 uA and 1 to 10 pF load, no buffer |

## Getting started

On a fresh machine with the tools below, two commands do everything. The first runs the main job, a start-up of the whole IP from a battery ramp at the typical corner, and prints Vref, the ready time and the supply current. The second runs the project's own tests and the whole sign-off.

```
make
make test
```

`make clamp` runs the start-up reference alone at the two crossings of the battery range and keeps the result in records/.

## Tools

The project needs ngspice 45, Tcl 8.6, GNU make, patch and the SKY130 kit (sky130A) under `$PDK_ROOT`. Sign-off is `signoff`, which runs the benches of signoff/rembar.toml at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not built yet. .ci/run installs the Debian packages that are missing and runs `make test`.
