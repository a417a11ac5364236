* REMBAR loop gains by Tian's method, both loops opened at their break pairs

.include ../netlist/rembar_open.spice
.include common/supplies.inc

.param cload=10p iload=1u battery_ac=0
.param core_v=0 core_i=0 prereg_v=0 prereg_i=0

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref vref_drive vreg vreg_drive rembar_open

* Each break is a series source towards the loaded side and a shunt current
* into the driving side; both are zero at dc, so the loops stay closed there.
vcore_break vref vref_drive dc 0 ac {core_v}
icore_inject 0 vref_drive dc 0 ac {core_i}
vprereg_break vreg vreg_drive dc 0 ac {prereg_v}
iprereg_inject 0 vreg_drive dc 0 ac {prereg_i}

.control
foreach current 0 1u
  alterparam iload = $current
  foreach loop core prereg
    foreach run v i
      alterparam core_v = 0
      alterparam core_i = 0
      alterparam prereg_v = 0
      alterparam prereg_i = 0
      alterparam {$loop}_{$run} = 1
      reset
      op
      if v(ready) < 0.8
        echo "Error: ready is low at iload $current"
      end
      if abs(v(vref) - $vref_ready) > 5e-3
        echo "Error: vref moved more than 5 mV from the ready state at iload $current"
      end
      ac dec 20 10 1g
      strcmp other $loop core
      if $other = 0
        let node = v(vref_drive)
        let current_through = -i(vcore_break)
      else
        let node = v(vreg_drive)
        let current_through = -i(vprereg_break)
      end
      wrdata loop-{$loop}-{$run}-{$current}.dat node current_through
    end
  end
end
.endc

.end
