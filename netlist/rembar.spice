* REMBAR top level: rembar_open with each loop's break pair joined

.include rembar_open.spice

.subckt rembar vbat dvdd vss pd ready vref
xopen vbat dvdd vss pd ready vref vref vreg vreg rembar_open
.ends rembar
