# REMBAR real-number model

rembar_model (model/rembar_model.sv) stands in for the IP in logic simulation. It has the IP's pins, with the supplies and vref as `real` ports, and it runs in Icarus Verilog 13 with `iverilog -g2012`. Every 100 ns it moves the rail and Vref toward their settled values and steps the start-up sequence, so tens of milliseconds of model time take a few seconds.

## Use

Compile the model with your bench and give it a parameter file at run time:

    iverilog -g2012 -o sim.vvp model/rembar_model.sv my_bench.sv
    vvp -n sim.vvp +rembar_params=model/params/typical.txt +rembar_temp=85

| Name | Kind | Meaning |
|---|---|---|
| vbat, dvdd, vss | input real | Battery, logic supply and ground, in V |
| pd | input logic | Power-down, active high, ignored while dvdd is under dvdd_present |
| ready | output logic | High when Vref is valid, never x or z |
| vref | output real | Reference voltage, in V |
| temperature | real variable | Die temperature in C, 27 unless +rembar_temp=C is given |
| load | real variable | Current drawn from vref in A, 0 unless +rembar_load=A is given |
| vreg | real variable | The core's rail in V, to be read only |
| supply_current | real variable | Current from the battery in A, to be read only |

A bench may set `temperature` and `load` hierarchically at any time (for example `dut.temperature = 125.0`). The model stops with `$fatal` when the plusarg or the file is missing, when a line is not a name followed by a number, or when a name is unknown or absent.

## Behaviour

After the battery passes battery_start (the battery-low level, Vref over battery_ratio), the bias waits bias_delay and the soft start then raises the rail at soft_slope up to rail_ratio times Vref, less the rail_dropout under the battery. Vref starts once the rail reaches core_rail_min and approaches its settled value with the time constant vref_tau. The detector arms when Vref is above detector_threshold, the rail above rail_lost and the battery above the battery-low level. The hand-over follows after detector_delay armed, and ready rises ready_delay after the hand-over if the rail is in band (above rail_good_ratio times Vref).

A low battery or a lost rail drops ready at once and restarts the soft start from zero, as the IP's discharge of vdiv does. When the battery returns the sequence runs again, so ready rises once more. With pd high the rail and Vref decay with rail_decay_tau and vref_decay_tau. A battery under the battery-low level (1.8 V, for example) never gives ready.

The settled Vref is

    vref = c0 + c1 x + c2 x^2 + c3 x^3 + c4 x^4 + vref_offset
         + vref_rail (vreg - rail_reference) + vref_battery (vbat - battery_reference) - vref_load load

with x = (temperature - 27) / 100. Battery moves reach Vref through line_dc times two zero-pole sections, (1 + s/z1)(1 + s/z2) / ((1 + s/p1)(1 + s/p2)), less their value at dc, which the block terms already hold. This term acts only after the hand-over.

The supply current is current_start until the hand-over, current_ready after it (plus the load), and current_off with the IP off.

## Parameters and their fit

The model bench (`signoff sim signoff/rembar.toml model --corner NAME`, scripts/model.tcl) fits every number at the corner and writes them to params.txt in its run folder. `make model-params` runs it at the three corners and copies the files to model/params/.

| Parameters | Fitted from |
|---|---|
| vref_c0 to vref_c4 | The core alone on its master bias at the IP's rail, operating points at -40, -20, 0, 25, 50, 75, 100 and 125 C, least squares in x |
| vref_load | The same bench, a dc sweep of the load from 0 to 1 uA |
| vref_rail | The same bench, a rail ramp from 1.9 to 1.6 V at 3 mV/us read at 1.85, 1.8 down to 1.65 V |
| vref_battery | The same bench, a battery ramp from 3.6 to 2.1 V at 4 mV/us read at 3.5, 3.25 down to 2.25 V |
| vref_offset | The whole IP's settled Vref at the corner less the core's fit there |
| rail_ratio, rail_line, rail_dropout | The pre-regulator alone on an ideal Vref, a slow battery ramp from 3.6 to 1.6 V read at 3.5, 3.25 down to 1.75 V |
| Start-up times, detector_threshold | The whole IP from the 10 us battery ramp |
| battery_ratio, rail_good_ratio, rail_lost | The detector's tap voltages in the IP's ready state |
| current_ready, current_start | Battery current of the start-up, after ready and over 10 us after the rail first reaches 90% |
| line_dc and the zeros and poles | AC from the battery in the IP's ready state, magnitude fitted from 1 Hz to 300 kHz |
| current_off, rail_decay_tau, vref_decay_tau | A 40 us transient from the ready state with pd raised at 1 us |
| dvdd_present | Half the lowest dvdd of the corners (0.8 V), as the benches read ready |

The bench then steps the whole IP from its ready state to seven points that the fit did not use, (-30 C, 2.2 V), (-10 C, 2.45 V), (10 C, 2.7 V), (40 C, 2.95 V), (60 C, 3.2 V), (90 C, 3.45 V) and (115 C, 2.95 V), as the tc bench steps in temperature. At each point it runs the model in Icarus and prints the largest difference in Vref as error_mv. The model's own figures are its Vref at 27 C and 3.3 V with no load (model_vref_v) and its ready time from the 10 us ramp at the corner's battery and temperature (model_t_ready_us). It also prints its battery current after ready (model_idd_ua), which has no row because it is the current of the start-up at the corner's own battery and temperature rather than at 3.3 V and 27 C.

## Limits

The supply currents do not follow the temperature or the battery. The model holds no mismatch, noise or load capacitance, and the deglitch of ready on a short loss of regulation is not modelled. The rejection is fitted on magnitude alone, so its phase is only that of the fitted sections. Above 300 kHz the fitted sections stay flat where the IP's rejection keeps improving.
