# Known answers for the model bench's fits, and the model itself in Icarus

set model_check [interp create]
$model_check eval [list source [file join $root scripts model.tcl]]

proc model_eval {args} {
    $::model_check eval $args
}

# Fits

test model.slope {model_eval model::slope {1 2 3 4} {3 5 7 9}} 2.0 1e-12
test model.slope_falling {model_eval model::slope {1 2 3 4} {9 7 5 3}} -2.0 1e-12
test_error model.slope_one_x {model_eval model::slope {2 2 2} {1 2 3}} "*share one x*"
test_error model.slope_short {model_eval model::slope {1} {1}} "*two or more points*"

# 1 + 2x - 3x^2 at five points, fitted with a quartic, gives its own coefficients
set quadratic [model_eval model::polyfit {-1 -0.5 0 0.5 1 1.5} {-4 -0.75 1 1.25 0 -2.75} 4]
test model.polyfit_c0 {lindex $quadratic 0} 1.0 1e-9
test model.polyfit_c1 {lindex $quadratic 1} 2.0 1e-9
test model.polyfit_c2 {lindex $quadratic 2} -3.0 1e-9
test model.polyfit_c4 {lindex $quadratic 4} 0.0 1e-9
test model.polynomial {model_eval model::polynomial {1 2 -3} 2} -7.0 1e-12
test_error model.polyfit_few {model_eval model::polyfit {0 1 2} {0 1 2} 4} "*needs more than 4 points*"

# Rejection of -1e-3 (1 + j f/300 Hz) (1 + j f/3 kHz) / (1 + j f/100 kHz) / (1 + j f/300 kHz),
# a rise of 40 dB a decade to a plateau near -39 dB, and one section falling instead
proc rejection {dc sections} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set decade 0} {$decade <= 60} {incr decade} {
        set f [expr {10.0 ** ($decade / 10.0)}]
        set a $dc
        set b 0.0
        foreach {zero pole} $sections {
            set top_b [expr {$f / $zero}]
            set bottom_b [expr {$f / $pole}]
            set size [expr {1 + $bottom_b * $bottom_b}]
            set c [expr {(1 + $top_b * $bottom_b) / $size}]
            set d [expr {($top_b - $bottom_b) / $size}]
            lassign [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]] a b
        }
        lappend frequencies $f
        lappend real $a
        lappend imaginary $b
    }
    return [list $frequencies $real $imaginary]
}
proc fitted_db {sections f} {
    model_eval model::sections_db -120 [lmap value $sections {expr {log10($value)}}] $f
}
lassign [model_eval model::pole_zero {*}[rejection -1e-6 {300 100e3 3e3 300e3}] 1e6] dc sections misfit
test model.rejection_dc {set dc} -1e-6 1e-10
test model.rejection_misfit {expr {$misfit < 0.3}} 1
test model.rejection_rise {fitted_db $sections 1e4} [fitted_db {300 100e3 3e3 300e3} 1e4] 0.5
test model.rejection_plateau {fitted_db $sections 1e6} [fitted_db {300 100e3 3e3 300e3} 1e6] 0.5
lassign [model_eval model::pole_zero {*}[rejection 1e-6 {1e5 1e3}] 1e6] dc sections misfit
test model.rejection_positive {set dc} 1e-6 1e-10
test model.rejection_falling {fitted_db $sections 1e6} -160.0 0.5
test_error model.rejection_short {model_eval model::pole_zero {1 10} {1 1} {0 0} 1e7} "*five or more*"

# The rail rises 2 mV/V over the battery range and sits 0.1 V under the battery below it
set rail [model_eval model::rail_fit {1.6 1.85 2.1 2.35 2.6 3.6} {1.5 1.75 1.79 1.7905 1.791 1.793}]
test model.rail_line {dict get $rail line} 0.002 1e-6
test model.rail_dropout {dict get $rail dropout} 0.1 1e-9
test_error model.rail_false_point {model_eval model::rail_fit {1.6 2.1 2.6} {2.7 1.79 1.791}} "*false operating point*"
test_error model.rail_off {model_eval model::rail_fit {1.6 2.1 2.6} {0.002 0.003 0.004}} "*did not start*"
test_error model.rail_no_dropout {model_eval model::rail_fit {2.1 2.6 3.6} {1.79 1.791 1.793}} "*never takes*dropout*"

# A battery up from 3.3 to 3.6 V and down to 1.6 V, read where it falls through
# 3.5 and 2.0 V; a ramp that never reaches a level fails
set ramp [dict create time {0 10 20 30 40} v(vbat) {3.3 3.6 3.6 2.6 1.6} v(vreg) {0 1 2 3 4}]
test model.on_ramp {model_eval model::on_ramp $ramp v(vbat) v(vreg) {3.5 2.0}} {2.1 3.6}
test_error model.on_ramp_short {model_eval model::on_ramp $ramp v(vbat) v(vreg) {1.5}} "*never falls*"

# A decay from 1.8 V towards zero and a rise to 1.2 V, each with a 5 us time constant from 2 us
set times {}
set falls {}
set rises {}
for {set step 0} {$step <= 400} {incr step} {
    set time [expr {$step * 0.1e-6}]
    lappend times $time
    lappend falls [expr {$time < 2e-6 ? 1.8 : 1.8 * exp(-($time - 2e-6) / 5e-6)}]
    lappend rises [expr {$time < 2e-6 ? 0.0 : 1.2 * (1 - exp(-($time - 2e-6) / 5e-6))}]
}
test model.decay_fall {model_eval model::decay_tau $times $falls 2e-6} 5e-6 0.1e-6
test model.decay_rise {model_eval model::decay_tau $times $rises 2e-6} 5e-6 0.1e-6

# Start-up timings of the synthetic start-up (tests/cases/make_model_cases.tcl)
proc start_timings {folder} {
    model_eval model::timings [model_eval measure::read_table [file join $::cases $folder start.dat]] 0.65 1.6
}
set timings [start_timings model_start_good]
test model.timing_battery {dict get $timings battery_start} 1.8462 0.001
test model.timing_bias {dict get $timings bias_delay} 2.406e-6 0.05e-6
test model.timing_slope {expr {[dict get $timings soft_slope] / 5e4}} 1.0 0.01
test model.timing_vref_tau {dict get $timings vref_tau} 5e-6 0.1e-6
test model.timing_core_rail {dict get $timings core_rail_min} 1.100 0.01
test model.timing_threshold {dict get $timings detector_threshold} 1.0462 0.002
test model.timing_delay {dict get $timings detector_delay} 40e-6 0.3e-6
test model.timing_ready {dict get $timings ready_delay} 5e-6 0.3e-6
test model.timing_total {dict get $timings t_ready_us} 90.0 0.3
# With the comparator's edge after the arming edge, the arming edge sets the
# threshold. Vref is 1.1431 V there, over 95% of its 1.2 V, so 1.14 V is kept.
test model.timing_above_late {dict get [start_timings model_start_above_late] detector_threshold} 1.14 1e-6
test_error model.timing_no_ready {start_timings model_start_no_ready} "*ready never rose*"
test_error model.timing_ready_early {start_timings model_start_ready_early} "*before the hand-over*"
test_error model.timing_rail_lost {
    model_eval model::timings [model_eval measure::read_table [file join $::cases model_start_good start.dat]] 0.65 1.9
} "*rail-lost level 1.9 V*"
test_error model.timing_missing {start_timings model_start_absent} "no table*"

# ngspice's printed values, and nodesets mapped from the whole IP's names
test model.echoed {model_eval model::echoed "x\nvref_temperature -40 = 1.2265\n" "vref_temperature -40"} 1.2265 1e-12
test_error model.echoed_garbled {model_eval model::echoed "rail_current = nan\n" rail_current} "*rail_current = nan*"
test_error model.echoed_missing {model_eval model::echoed "rail_current = 1e-6\n" rail_voltage} "*printed no rail_voltage*"
test model.nodesets {
    model_eval model::nodesets {xdut.xopen.xcore.tail 1.08 xdut.vreg 1.79 xdut.xopen.xpre.fb 1.2 vref 1.228} {xdut.xopen.xcore. xcore. xdut.vreg vreg vref vref}
} {{.nodeset v(xcore.tail)=1.08} {.nodeset v(vreg)=1.79} {.nodeset v(vref)=1.228}}

# The model in Icarus from the 10 us ramp. With the hand-set parameters the
# battery reaches 1.5 V at 4.6 us, the soft start begins 5 us later at 50 mV/us,
# Vref passes the 0.9 V threshold at 40.2 us, and the 40 us delay and 2 us
# regulation give ready at 82.2 us.
set model_program [file join $scratch model_test.vvp]
set compiled [run iverilog -g2012 -o $model_program [file join $root model rembar_model.sv] [file join $root model rembar_model_ramp.sv]]
test model.icarus_compiles {lindex $compiled 0} 0

proc model_run {params args} {
    run vvp -n $::model_program +rembar_params=[file join $::cases $params] {*}$args
}
proc model_value {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

set typical [lindex [model_run model_params.txt +battery=3.3] 1]
test model.icarus_ready {model_value $typical ready_us} 82.2 0.2
test model.icarus_vref {model_value $typical vref} 1.2279 1e-4
test model.icarus_current {model_value $typical supply_current} 10.7e-6 1e-9
test model.icarus_hot {expr {[model_value [lindex [model_run model_params.txt +battery=3.3 +rembar_temp=127] 1] vref] - 1.2279}} -0.0025 1e-4
test model.icarus_low_battery {model_value [lindex [model_run model_params.txt +battery=1.8] 1] ready_us} none
test model.icarus_no_file {
    lassign [run vvp -n $model_program +battery=3.3] code output
    list [expr {$code != 0}] [string match "*+rembar_params=PATH*" $output]
} {1 1}
test model.icarus_missing_name {
    lassign [model_run model_params_missing.txt] code output
    list [expr {$code != 0}] [string match "*no value for detector_delay*" $output]
} {1 1}
test model.icarus_garbled {
    lassign [model_run model_params_garbled.txt] code output
    list [expr {$code != 0}] [string match "*line*is not a name and a number*" $output]
} {1 1}
test model.icarus_absent_file {
    lassign [model_run model_params_absent.txt] code output
    list [expr {$code != 0}] [string match "*cannot open*" $output]
} {1 1}

interp delete $model_check
