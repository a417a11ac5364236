* REMBAR output noise at vref in the ready state

.include ../netlist/rembar.spice
.include common/supplies.inc

.param cload=10p iload=1u battery_ac=1

vpd_source pd_drive 0 0
rpd pd_drive pd 1k
xdut vbat dvdd 0 pd ready vref rembar

* The kit gives fully-on nfet_g5v0d10v5 switches a negative or undefined
* thermal noise, so every device's integrated share is written out as well.
.control
noise v(vref) vbat_source dec 20 10 100k 1
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
setplot noise2
print all > noise_devices.txt
.endc

.end
