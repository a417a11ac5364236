# Always-on clock of the SoC, 32.768 kHz

current_design rembar_ctrl

set period [expr {1.0e9 / 32768.0}]
create_clock -name always_on -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks always_on]

set_input_delay [expr {0.2 * $period}] -clock always_on \
    [get_ports {rst_n write address[*] write_data[*]}]
set_output_delay [expr {0.2 * $period}] -clock always_on \
    [get_ports {read_data[*] fault pd}]

# ready comes from the IP with no clock of its own, and only the synchroniser takes it
set_false_path -from [get_ports ready]

set_max_transition 1.5 [current_design]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
