Bandgap core rail step from 1.50 to 1.87 V
* ib_core is scaled with the corner as in the core unit bench, keyed to the battery voltage.
.param ibias = {vdd < 2.5 ? 150n : (vdd > 3.45 ? 375n : 250n)}
.param ikick = {ibias*0.2}
.param cload = 10p
.param iload = 1u
.param vlow = 1.50
.param vhigh = 1.87

* supplies, rail ramp to 1.50 V and a 10 us step to 1.87 V at 150 us
vbat bat 0 {vdd}
vsup sup 0 pwl(0 0 20u {vlow} 150u {vlow} 160u {vhigh})
rsup sup vreg 1k
ibc bat ib pwl(0 0 10u {ibias})

* kick sink, on for the start-up pulse, and held on when vgate is 1
vkon kon 0 pwl(0 1 60u 1 61u 0)
vgate gate 0 dc 0
bkick kick 0 i = {ikick}*max(v(kon),v(gate))*(1-exp(-max(v(kick),0)/0.025))

xdut vreg 0 ib kick vref vref rembar_core

* load
cl vref 0 {cload}
rl vref 0 {1.23/iload}

.control
save v(vref) v(vreg)

* kick off during the step
tran 0.2u 300u
meas tran vref_low find v(vref) at=145u
meas tran vref_high find v(vref) at=300u
meas tran vref_max max v(vref) from=145u to=300u
meas tran vref_min min v(vref) from=145u to=300u
let dvref_mv = abs(vref_high-vref_low)*1e3
let dvref_peak_mv = max(vref_max-vref_low, vref_low-vref_min)*1e3
print dvref_mv dvref_peak_mv

* kick on during the step
alter vgate dc=1
tran 0.2u 300u
meas tran vref_kick_low find v(vref) at=145u
meas tran vref_kick_high find v(vref) at=300u
let dvref_mv = abs(vref_kick_high-vref_kick_low)*1e3
print dvref_mv
.endc
.end
