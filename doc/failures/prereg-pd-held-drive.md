# Drive held through power-down

The restart bench releases pd after ready. With the bounded drive, the rail reached 1.66 V within 10 us of the release, while vdiv was still at 0.42 V, and after the hand-over Vref and the rail ran up together to 2.15 V and 2.49 V at typical. In power-down the limiter loses its bias but amp_out floats, and C_amp kept the drive voltage of the ready state. At the release the limiter came back before the loop had moved amp_out, so the pass device delivered its full ready-state current ahead of the soft start.

pd_hv now also pulls amp_out to ground, so the drive starts from zero and the rail follows vdiv as it did before. The same restart then ramps the rail to 1.70 V over 80 us, hands over at 1.70 V and settles at 1.78 V.
