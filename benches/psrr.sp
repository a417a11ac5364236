* REMBAR supply rejection from the battery in the ready state, at both load ends

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=1u battery_ac=1

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

.control
save v(vref) v(ready) v(vbat) v(xdut.vreg)
foreach load 1p 10p
  foreach current 0 1u
    alterparam cload = $load
    alterparam iload = $current
    reset
    op
    if v(ready) < 0.8
      echo "Error: ready is low at cload $load, iload $current"
    end
    if abs(v(vref) - $vref_ready) > 5e-3
      echo "Error: vref moved more than 5 mV from the ready state at cload $load, iload $current"
    end
    ac dec 20 1 100meg
    let vref = v(vref)
    let vreg = v(xdut.vreg)
    let vbat = v(vbat)
    wrdata psrr-{$load}-{$current}.dat vref vreg vbat
  end
end
.endc

.end
