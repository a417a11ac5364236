# vdiv drooped after ready at 125 C

After start_hv fell, the floating knee and filter of the first start-up reference lost 91 mV in 95 us at fast_hot. The leakage of the W=4 L=0.5 string switch and of the discharge switches pulled vdiv down, and the pre-regulator still uses vdiv for some 90 us while it steers over to Vref.

The discharge switches are W=0.42 L=4, and in the divider design every switch left on a floating node after ready is W=0.42 or W=1 with L of 1 or more. W=1 L=0.5 leaks 0.47 nA at fast_hot with 1.17 V across it, which is 0.3 mV/us on the 1.39 pF filter capacitor. unit_startref shows no drift after the first 10 us following the start_hv edge. What remains is a step at the edge itself (see the note on the ready step).
