# The end of one step in temperature, as the tc bench reads it

set steps_check [interp create]
$steps_check eval [list source [file join $root scripts ready_point.tcl]]

proc step_of {name} {
    $::steps_check eval [list ready::settled_step [file join $::cases tc_steps $name.dat]]
}

# Settled: Vref is 1.2 V within a nanovolt over the final 20 us, beside ready,
# start_hv and the first stage
set settled [step_of step_settled]
test steps.settled_vref {lindex $settled 0} 1.2 1e-9
test steps.settled_ready {lindex $settled 1} 1.8 1e-9
test steps.settled_start {lindex $settled 2} 0.0 1e-9
test steps.settled_stage {lindex $settled 3} 0.55 1e-9

# Drifting by 40 uV a window, up or down, is not a settled step
test_error steps.rising {step_of step_rising} "*still moves 40.0 uV*"
test_error steps.falling {step_of step_falling} "*still moves -40.0 uV*"
test_error steps.missing {step_of step_absent} "no table*"

interp delete $steps_check
