* Ready state: a start-up transient, then an operating point that must match it

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ready)
tran 0.25u 600u uic
let vref_end = v(vref)[length(v(vref)) - 1]
let ready_end = v(ready)[length(v(ready)) - 1]
set vref_ready = $&vref_end
if ready_end < 0.8
  echo "Error: ready is low at the end of the start-up transient"
end

op
if v(ready) < 0.8
  echo "Error: the operating point has ready low, so it is not the ready state"
end
if abs(v(vref) - $vref_ready) > 2e-3
  echo "Error: the operating point's vref is more than 2 mV from the start-up transient's"
end
.endc
