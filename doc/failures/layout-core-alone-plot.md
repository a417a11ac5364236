# Core alone: Vref read from the plot of an earlier transient

The first whole run of signoff/rembar_core.toml ended in an error for the core-alone row at all three corners: ngspice reported that the vector vref_1ua_v was not available. The bench measured Vref with the 1 uA load after its first transient and printed it only after the second, unloaded transient. A measure's vector belongs to the plot of the analysis that made it, and after the second transient ngspice looks vectors up in the new plot, so the first one was out of reach. The bench now prints each load case's Vref right after its own transient, under measures of their own (vref_1ua_v, vref_noload_v), and the row reads 1.2202 to 1.2280 V on the extracted netlist.
