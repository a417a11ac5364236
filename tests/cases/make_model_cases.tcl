# Writes the synthetic start-ups of the model bench's tests; their values are set here
#
# Usage: tclsh tests/cases/make_model_cases.tcl

set here [file dirname [file normalize [info script]]]

source [file join [file dirname $here] .. scripts measure.tcl]

# The battery ramps to 3.3 V over 10 us. The rail rises at 50 mV/us from 8 us
# to 1.8 V, Vref rises from 30 us with a 5 us time constant to 1.2 V and reads
# above the threshold from 40 us, the detector arms at 45 us, the hand-over
# comes at 85 us and ready at 90 us. Each edge is read a quarter of a
# microsecond later, between samples.
# The battery takes 12 uA before the hand-over and 10 uA after it.
proc model_start_rows {ready_at {above_at 40e-6}} {
    set rows {}
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$step * 0.5e-6}]
        set vbat [expr {3.3 * min($time / 10e-6, 1.0)}]
        set vreg [expr {min(1.8, max(0.0, 5e4 * ($time - 8e-6)))}]
        set vref [expr {$time < 30e-6 ? 0.0 : 1.2 * (1 - exp(-($time - 30e-6) / 5e-6))}]
        set above [expr {$time < $above_at ? 0.0 : $vreg}]
        set arm [expr {$time < 45e-6 ? 0.0 : $vreg}]
        set handover [expr {$time < 85e-6 ? 0.0 : $vreg}]
        set ready [expr {$time < $ready_at ? 0.0 : 1.8}]
        set ibattery [expr {$time < 85e-6 ? 12e-6 : 10e-6}]
        lappend rows [list $time $vref $ready $vreg $vbat $above $arm $handover $ibattery]
    }
    return $rows
}

set names {time vref ready vreg vbat above arm handover ibattery}
measure::write_table [file join $here model_start_good start.dat] $names [model_start_rows 90e-6]
measure::write_table [file join $here model_start_no_ready start.dat] $names [model_start_rows 1]
measure::write_table [file join $here model_start_ready_early start.dat] $names [model_start_rows 80e-6]
# The comparator reads Vref above its threshold only after the detector armed
measure::write_table [file join $here model_start_above_late start.dat] $names [model_start_rows 90e-6 50e-6]
