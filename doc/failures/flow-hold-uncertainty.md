# Flow: the clock uncertainty was applied to hold as well

The first run of rembar_ctrl through the stock flow stopped after the clock tree with RSZ-0060 (max buffer count reached). The SDC set a clock uncertainty of 1 ns without -setup, so it applied to hold too, and every register-to-register path, the synchroniser included, started 0.79 ns short of hold at the fast corner. The repair inserted 103 hold buffers, 32% of the area, before it hit its limit.

The uncertainty now applies to setup alone. Hold is covered by the 5% derate and the flow's hold margin of 0.05 ns, and the same run found no hold violation after the clock tree and finished with 0.21 ns of hold slack at the fast corner.
