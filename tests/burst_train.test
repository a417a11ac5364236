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

interp delete $train_check
