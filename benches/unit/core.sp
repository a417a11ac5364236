Bandgap core unit bench
* The bias spread is keyed to the corner's battery voltage (2.1 V slow_cold, 3.6 V fast_hot)
* because the bench sees no corner name. ib_core runs 0.6 and 1.5 times nominal there, and
* it is PTAT about the corner's own temperature so that the temperature sweep sees it too.
.param ibias = {vdd < 2.5 ? 150n : (vdd > 3.45 ? 375n : 250n)}
.param tcorner = {vdd < 2.5 ? -40 : (vdd > 3.45 ? 125 : 27)}
.param ikick = {ibias*0.2}
.param vrail = 1.75
.param cload = 10p
.param rload = 1.2meg

* supplies
vbat bat 0 {vdd}
vsup sup 0 dc {vrail} pwl(0 0 20u {vrail}) ac 0
rsup sup vreg 1k
vramp ramp 0 dc 1 pwl(0 0 10u 1)
bib bat ib i = {ibias}*v(ramp)*(temper+273.15)/({tcorner}+273.15)

* kick sink, on from power-up until 60 us in a transient, off in op and ac
vkon kon 0 dc 0 pwl(0 1 60u 1 61u 0)
vgate gate 0 dc 1
bkick kick 0 i = {ikick}*v(kon)*v(gate)*(1-exp(-max(v(kick),0)/0.025))

* loop break for Tian's method, vz carries the voltage probe and iz the current probe
xdut vreg 0 ib kick drive vref rembar_core
vz vref drive dc 0 ac 0
iz 0 drive dc 0 ac 0

* load
cl vref 0 {cload}
rl vref 0 {rload}

* The core has a second, near-zero solution with no kick, and op can land in it for some
* mismatch samples. The nodeset steers every op and dc sweep to the ready state.
.nodeset v(vref)=1.23 v(drive)=1.23

.control
save v(vref) v(vreg) v(sup) v(kick) v(drive) i(vz)

* temperature, box method over -40 to 125 C
* The sweep runs ahead of every transient because a dc temp sweep after a tran
* returned a wrong operating point in ngspice-45.
dc temp -40 125 5
let vmax = maximum(v(vref))
let vmin = minimum(v(vref))
let tc_ppm = (vmax-vmin)/mean(v(vref))/165*1e6
let vref_cold_v = v(vref)[0]
let vref_hot_v = v(vref)[length(v(vref))-1]
print vref_cold_v vref_hot_v tc_ppm

* ready state check for every small-signal run below
op
let vref_op_v = v(vref)
print vref_op_v

* load regulation, 0 to 1 uA
alter rl = 1e12
op
let vref_noload = v(vref)
set noload = "$&vref_noload"
alter rl = 1.2meg
op
let iload_ua = v(vref)/1.2meg*1e6
let dvref_load_mv = abs(v(vref)-$noload)*1e3
print iload_ua dvref_load_mv

* rail rejection, vref/vreg
alter @vsup[acmag] = 1
ac dec 20 10 100meg
let rej = db(v(vref)/v(vreg))
meas ac psrr_1k_db find rej at=1k
meas ac psrr_10m_db find rej at=10meg
alter @vsup[acmag] = 0

* loop gain by Tian's method at 1 and 10 pF, 0 and 1 uA
set clist = ( 1p 1p 10p 10p )
set rlist = ( 1e12 1.2meg 1e12 1.2meg )
set names = ( c1p_i0 c1p_i1u c10p_i0 c10p_i1u )
foreach case 1 2 3 4
  set cval = $clist[$case]
  set rval = $rlist[$case]
  set name = $names[$case]
  alter cl = $cval
  alter rl = $rval
  op
  alter @vz[acmag] = 1
  alter @iz[acmag] = 0
  ac dec 40 100 100meg
  set voltplot = $curplot
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 40 100 100meg
  let tv = -{$voltplot}.v(drive)/{$voltplot}.v(vref)
  let iy = -i(vz)
  let ti = -(1-iy)/iy
  let tl = (tv*ti-1)/(tv+ti+2)
  let mag = abs(tl)
  let ph = cph(tl)*180/pi
  let k = 0
  let pm = 0
  let fu = 0
  let n = length(mag)
  while k < n-1
    if mag[k] >= 1
      if mag[k+1] < 1
        let frac = (mag[k]-1)/(mag[k]-mag[k+1])
        let pm = 180+ph[k]+frac*(ph[k+1]-ph[k])
        let fu = real(frequency[k])+frac*(real(frequency[k+1])-real(frequency[k]))
      end
    end
    let k = k+1
  end
  let gain_db_{$name} = db(tl[0])
  let fu_khz_{$name} = fu/1e3
  let pm_deg_{$name} = pm
  print gain_db_{$name} fu_khz_{$name} pm_deg_{$name}
  alter @iz[acmag] = 0
end
alter cl = 10p
alter rl = 1.2meg

* start-up from zero with the kick, then without it
tran 0.2u 200u
meas tran vref_v find v(vref) at=200u
let isup = (v(sup)-v(vreg))*1e3
meas tran icore_ua find isup at=200u
meas tran t_vref when v(vref)=1.1 cross=1
let t_vref_us = t_vref*1e6
print t_vref_us
alter vgate dc=0
tran 0.2u 200u
meas tran vref_nokick_v find v(vref) at=200u
alter vgate dc=1
.endc
.end
