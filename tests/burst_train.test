# Figures of the burst train's output, as scripts/burst_train.tcl reads them

set train_check [interp create]
$train_check eval [list source [file join $root scripts burst_train.tcl]]

proc train_figure {name figure} {
    set handle [open [file join $::cases train $name.txt]]
    set output [read $handle]
    close $handle
    dict get [$::train_check eval [list train::figures $output]] $figure
}

test train.falls {train_figure good ready_falls} 2
test train.vref {train_figure good dvref_mv} 3.25 1e-6
test train.rail_low {train_figure good vreg_min_v} 1.6125 1e-6
test train.rail_high {train_figure good vreg_max_v} 1.831 1e-6
test train.steps {train_figure good battery_steps} 1600

test_error train.never_ready {train_figure never_ready ready_falls} "*never became ready*"
test_error train.no_rail {train_figure no_rail vreg_min_v} "'vreg_min_v' is printed 0 times*"
test_error train.garbled {train_figure garbled dvref_mv} "*nan' is not a number"

# Limits of the burst rows, read from a configuration
proc train_limits {name} {
    $::train_check eval [list train::limits [file join $::cases train $name.toml]]
}

test train.limit_low {dict get [train_limits limits] vreg_min_v} {1.6 {}}
test train.limit_high {dict get [train_limits limits] vreg_max_v} {{} 1.85}
test train.limit_vref {dict get [train_limits limits] dvref_mv} {{} 5}
test train.limit_only_burst {dict exists [train_limits limits] vreg_v} 0
test_error train.limit_missing_row {train_limits limits_no_vref} "*has no row on burst.dvref_mv"
test_error train.limit_garbled {train_limits limits_garbled} "*max 'five'*not a number"
test_error train.limit_no_file {train_limits no_such_config} "no configuration*"

# Judged against those limits: the good case's figures miss one of them (2 falls
# of ready against 0; 3.25 mV against 5 and a rail of 1.6125 to 1.831 V are met),
# and each side of a bound is judged in both directions
proc train_misses {figures} {
    lindex [$::train_check eval [list train::judge $figures [train_limits limits]]] 1
}
proc train_verdict {figures name} {
    foreach line [lindex [$::train_check eval [list train::judge $figures [train_limits limits]]] 0] {
        if {[string match "$name = *" $line]} {
            return [lindex [split $line :] end]
        }
    }
    error "no line for $name"
}

test train.judge_good {
    set handle [open [file join $cases train good.txt]]
    set output [read $handle]
    close $handle
    train_misses [$train_check eval [list train::figures $output]]
} 1
test train.judge_met {train_misses {ready_falls 0 dvref_mv 4.9 vreg_min_v 1.61 vreg_max_v 1.84}} 0
test train.judge_low_under {train_verdict {ready_falls 0 dvref_mv 4.9 vreg_min_v 1.59 vreg_max_v 1.84} vreg_min_v} " missed"
test train.judge_high_over {train_verdict {ready_falls 0 dvref_mv 4.9 vreg_min_v 1.61 vreg_max_v 1.86} vreg_max_v} " missed"
test train.judge_high_under {train_verdict {ready_falls 0 dvref_mv 4.9 vreg_min_v 1.86 vreg_max_v 1.84} vreg_max_v} " met"
test train.judge_low_over {train_verdict {ready_falls 0 dvref_mv 4.9 vreg_min_v 1.86 vreg_max_v 1.84} vreg_min_v} " met"
test train.judge_vref_double {train_verdict {ready_falls 0 dvref_mv 10 vreg_min_v 1.61 vreg_max_v 1.84} dvref_mv} " missed"
test train.judge_falls {train_verdict {ready_falls 1 dvref_mv 4.9 vreg_min_v 1.61 vreg_max_v 1.84} ready_falls} " missed"
test_error train.judge_no_figure {train_misses {ready_falls 0 dvref_mv 4.9 vreg_min_v 1.61}} "*prints no vreg_max_v"

interp delete $train_check
