# vdiv drooped after ready at 125 C

After start_hv fell, the floating knee and filter lost 91 mV in 95 us at fast_hot. The leakage of the W=4 L=0.5 string switch and of the discharge switches pulled the knee down, and the pre-regulator still uses vdiv for some 90 us while it steers over to Vref.

The discharge switches are now W=0.42 L=4 and the string switch W=2 L=1, and the droop in unit_startref is 8 to 17 mV over the corners. A W=1 L=4 string switch and a W=1 L=2 input switch were tried first, but at slow_cold with a 2.1 V battery their gates have too little overdrive above the 0.75 V emitter and 0.95 V diode, and vdiv fell to 0.99 V with the bias current starved to 110 nA.
