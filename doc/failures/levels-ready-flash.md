# ready flashed high while the battery ramped

The first start_hv to ready shifter was a dvdd latch of 01v8 PMOS loads set and reset by 5 V NMOS devices on start_hv and start_n. Run together with the master bias from a 10 us battery ramp with dvdd present, ready stayed at 1.8 V for the first 3 us. The latch had no defined state while the battery side was down, and start_n follows the ramping battery before ib_levels flows, so start_n alone looks like a valid ready.

The shifter is now a NAND of start_n and ready_lv on dvdd (5 V PMOS pull-ups, 5 V NMOS stack) and an output inverter, with no latch. ready stays below 0.1 uV during the ramp at every corner, and it is low whenever the battery side, vreg or ready_lv is down.
