* Battery and logic supply through their source impedances, and the pin loads

* The dc values set operating points; the ramps start every transient from zero
vbat_source battery 0 dc {vdd} pwl(0 0 10u {vdd}) ac {battery_ac}
rbattery battery vbat 10
vdvdd_source logic 0 dc {dvdd} pwl(0 0 10u {dvdd})
rlogic logic dvdd 100

* The user's load on the pin, and the gate on ready
rload vref 0 {1.2 / max(iload, 1e-12)}
cvref vref 0 {cload}
cready ready 0 20f
