# Scratch runs disagreed with signoff sim

A plain ngspice run of the bias bench in the run folder gave ib_core 159 nA, while signoff sim gave 195 nA for the same netlist. The difference is the .spiceinit: signoff sim sets ngbehavior=hsa, which changes how the kit subcircuits treat nf, and our scratch .spiceinit only set num_threads.

The scratch folder now uses the same .spiceinit lines as signoff sim (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa). Every figure in our notes comes from signoff sim or from a scratch run with that file.
