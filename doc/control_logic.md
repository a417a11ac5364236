# Control logic

rembar_ctrl (rtl/rembar_ctrl.sv) sits in the SoC's always-on domain and runs on its 32.768 kHz clock. It drives the IP's pd pin from an enable bit, brings the IP's ready back through a two-flop synchroniser, and raises a sticky fault when the IP fails to start or loses ready while it should be running. It has an active-low asynchronous reset and a small register interface with a single write strobe and a combinational read.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | Always-on clock, 32.768 kHz |
| rst_n | input | 1 | Asynchronous reset, active low |
| write | input | 1 | Write strobe, one clock cycle per write |
| address | input | 2 | Register address |
| write_data | input | 16 | Data written to the addressed register |
| read_data | output | 16 | Contents of the addressed register, combinational |
| fault | output | 1 | OR of the two fault bits, for an interrupt |
| pd | output | 1 | To the IP's pd pin, high to power the IP down |
| ready | input | 1 | From the IP's ready pin, asynchronous |

## Registers

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 enable | read, write | 1 | The IP runs while enable is set |
| 1 | TIMEOUT | 15:0 cycles | read, write | 16 | Cycles from pd falling until ready must be seen, 0 turns the check off |
| 2 | STATUS | 0 ready | read only | 0 | Synchronised ready |
| 2 | STATUS | 1 start_fault | read, write 1 to clear | 0 | Ready was not seen within TIMEOUT cycles |
| 2 | STATUS | 2 drop_fault | read, write 1 to clear | 0 | Ready fell while the IP was running |
| 2 | STATUS | 3 pd | read only | 0 | Present state of the pd pin |
| 3 | | | read only | 0 | Reads as zero |

Unused bits read as zero. When a fault is raised in the same cycle as software clears it, the fault wins.

## Operation

The sequencer has three states: off (pd high), starting and running (pd low). Reset puts it in the starting state with enable set, so the reference starts up while the SoC is still held in reset and everything that depends on it comes up afterwards. Once the synchronised ready is seen high, the sequencer moves to running.

In the starting state a counter runs from the cycle after pd falls. If ready has not been seen after TIMEOUT cycles, start_fault is set. At reset TIMEOUT is 16 cycles (488 us). The IP is ready after about 100 us at typical and 220 us at slow_cold, and the synchroniser adds up to three cycles, so there is ample margin. With TIMEOUT at 8, for example, start_fault is set exactly 8 cycles after pd falls. TIMEOUT may be written during a start: the counter is held to at least TIMEOUT rather than equal to it, so a value at or under the cycles already counted sets start_fault on the next cycle, and a start reports once however TIMEOUT moves. The IP is left powered, and a late ready still moves the sequencer to running.

In the running state, a fall of the synchronised ready with enable still set sets drop_fault, and the sequencer goes back to starting with the counter cleared. A brown-out that lasts longer than TIMEOUT therefore raises both faults.

Clearing enable takes the sequencer to off, and pd goes high. pd then stays high until the synchronised ready is low, and only then is a new enable honoured and the counter started. We do this because a one- or two-cycle enable drop would otherwise let the sequencer see the stale ready still high in the synchroniser, count the IP as running, and raise a false drop fault a cycle later. A stale high could also stop the start-up check. The planted fault ctrl_stale_ready removes this wait.

## Verification

The logic bench (benches/logic/ctrl_tb.sv) runs rembar_ctrl around the real-number model rembar_model with the typical parameters, and counts its own failures. It covers the start-up out of reset, enable drops of one and two cycles (no fault may be raised, and pd must never fall while the synchronised ready is high), a 1 ms brown-out with the battery at 1.6 V, as in the brown-out bench of the whole IP (both faults must be raised and the IP must become ready again), software clearing each fault bit separately, a 1.8 V battery on which the IP cannot start (start_fault exactly 8 cycles after pd falls, and ready once the battery returns), and the same start with TIMEOUT lowered from 16 to 4 after about 12 cycles (start_fault within 2 cycles of the write, and no second report after software clears it). The reset test (benches/logic/reset_tb.sv) counts the output bits that are unknown with reset asserted and the clock stopped, with the clock running in reset, and after release, reading every address. scripts/logic.tcl compiles and runs both in Icarus and prints failures and reset_unknowns (`make logic`).

The flow bench (scripts/flow.tcl, `make flow`) takes rembar_ctrl through the stock OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners in one run, a 5% derate in flow/constraint.sdc, and timing repair after the clock tree at both corners. It prints the worst setup and hold slack of the two corners and the detailed router's violations. The work folders go to the run folder of signoff, or to build/flow.

These figures come from `signoff sim signoff/rembar.toml logic --corner typical` and `signoff sim signoff/rembar.toml flow --corner typical` on the RTL with the held-at-least timeout (commit b18f406).

| Figure | Result |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| setup_slack_ns | 18307.29 (slow) |
| hold_slack_ns | 0.2094 (fast) |
| route_violations | 0 |
