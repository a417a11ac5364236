# False operating point of the feedback divider

The first operating points of the pre-regulator put the feedback node at -1524 V and vreg at 4.7 V with 3.8 mA in the pass device, and ngspice reported a converged solution. The body of res_xhigh_po has a voltage coefficient term 1 - bp2 + bp2*sqrt(1 + x^2) with bp2 negative, so its resistance crosses zero near 7 V per um of length and the solver can settle there. Nodesets alone did not keep it away.

The unit benches set rshunt=1e11 and gminsteps=0 (source stepping) and print the rail and feedback voltages of every operating point. All corners at 2.1, 3.3 and 3.6 V then converge to the intended state. Any bench with a long xhigh_po divider can meet the same point, so it is worth checking the divider voltage after every op.
