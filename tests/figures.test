# Known answers for scripts/figures.tcl on synthetic start-ups

set figures_script [file join $root scripts figures.tcl]

proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc run_figures {bench folder} {
    lassign [run tclsh $::figures_script $bench [file join $::cases $folder]] code output
    if {$code} {
        error "exit $code: $output"
    }
    return $output
}

# Vref enters its 1% band at 50 + 20 ln(100) = 142.10 us. Ready is sampled
# every 1 us, at 0 V at 179 us and 0.9 V at 180 us, so it crosses 0.8 V at
# 179.889 us and the margin is 37.79 us.

set startup [run_figures startup startup_good]
test startup.vref {figure_of $startup vref_v} 1.2 1e-6
test startup.ready {figure_of $startup t_ready_us} 179.889 0.005
test startup.margin {figure_of $startup settle_margin_us} 37.79 0.05
test startup.rail {figure_of $startup vreg_v} 1.75 1e-6
test startup.peak {figure_of $startup vreg_peak_v} 1.9 1e-6
test startup.divider {figure_of $startup divider_ratio} 0.004 1e-5
test startup.current {figure_of $startup idd_ua} 12.0 1e-6

# Ready falls at 300 us: the rail and Vref are still printed, the ready time is not
set fallen [run tclsh $figures_script startup [file join $cases startup_ready_falls]]
test startup.ready_falls_exit {lindex $fallen 0} 0
test startup.ready_falls_rail {figure_of [lindex $fallen 1] vreg_v} 1.75 1e-6
test startup.ready_falls_no_time {regexp -line {^t_ready_us =} [lindex $fallen 1]} 0
test startup.ready_falls_said {string match "*ready is not high*" [lindex $fallen 1]} 1
test startup.no_current_column {
    lassign [run tclsh $figures_script startup [file join $cases startup_no_current]] code output
    list $code [string match "*no column isupply*" $output]
} {1 1}
test startup.no_table {
    lindex [run tclsh $figures_script startup [file join $cases restart_good]] 0
} 1
test startup.unknown_bench {
    lindex [run tclsh $figures_script nosuchbench [file join $cases startup_good]] 0
} 2

# The same start-up after a release at 420 us and at 130 us

set restart [run_figures restart restart_good]
test restart.both {regexp -all -line {^t_ready_us = 179\.88} $restart} 2
test restart.peaks {regexp -all -line {^vreg_peak_v = 1\.9$} $restart} 2

# Rejection: every load case is printed, so the 1 pF, 0 A case's -30 dB stands

set psrr [run_figures psrr psrr_good]
test psrr.1k {lsort -unique [regexp -all -inline -line {^psrr_1k_db = \S+$} $psrr]} {{psrr_1k_db = -60}}
test psrr.10m_all {lsort [lmap line [regexp -all -inline -line {^psrr_10m_db = \S+$} $psrr] {lindex $line 2}]} {-30 -40 -40 -40}
test psrr.10k {figure_of $psrr psrr_10k_db} -53.9794 0.001
test psrr.rail {figure_of $psrr rail_1k_db} -40 1e-6
test psrr.core {figure_of $psrr core_1k_db} -20 1e-6
test psrr.three_cases {lindex [run tclsh $figures_script psrr [file join $cases psrr_three]] 0} 1

# Loops: 51.83 degrees with a second pole at crossover, 90 with none

set loop [run_figures loop loop_good]
test loop.core {lsort -unique [lmap line [regexp -all -inline -line {^core_pm_deg = \S+$} $loop] {format %.1f [lindex $line 2]}]} 51.8
test loop.prereg {lsort -unique [lmap line [regexp -all -inline -line {^prereg_pm_deg = \S+$} $loop] {format %.0f [lindex $line 2]}]} 90
test loop.count {regexp -all -line {_pm_deg = } $loop} 4
test loop.missing_run {lindex [run tclsh $figures_script loop [file join $cases psrr_good]] 0} 1

# Temperature, load, noise, power-down, mismatch, ripple and the start-up rail

set tc [run_figures tc tc_good]
test tc.box {figure_of $tc tc_ppm} 16.644 0.005
test tc.stage {list [figure_of $tc stage1_min_v] [figure_of $tc stage1_max_v]} {0.5 0.6}
test tc.left_ready {lindex [run tclsh $figures_script tc [file join $cases tc_left_ready]] 0} 1
test loadreg.slope {figure_of [run_figures loadreg loadreg_good] dvref_mv} 1.0 1e-6
test noise.figure {figure_of [run_figures noise noise_good] vn_uvrms} 31.62 0.01
test pd.current {figure_of [run_figures pd pd_good] ipd_na} 50.0 1e-6
test pd.ready_high {lindex [run tclsh $figures_script pd [file join $cases pd_ready_high]] 0} 1
test mismatch.vref {figure_of [run_figures mismatch mismatch_good] vref_mv} 1203.4 1e-6
test ripple.psrr {
    lmap line [regexp -all -inline -line {^psrr_10k_db = \S+$} [run_figures ripple ripple_good]] {format %.2f [lindex $line 2]}
} {-80.00 -73.98}
test ripple.one_load {lindex [run tclsh $figures_script ripple [file join $cases ripple_one_load]] 0} 1
test startrail.window {
    set found [run_figures startrail startrail_good]
    list [figure_of $found vreg_min_v] [figure_of $found vreg_max_v]
} {1.6 1.8}

set bias [run_figures bias bias_good]
test bias.start {figure_of $bias t_start_us} 9.955 0.001
test bias.core {figure_of $bias ib_core_na} 245.0 1e-6
test bias.total {figure_of $bias ibias_total_na} 830.0 1e-6
test bias.no_table {lindex [run tclsh $figures_script bias [file join $cases pd_good]] 0} 1

set railstep [run_figures railstep railstep_good]
test railstep.both {lmap line [regexp -all -inline -line {^dvref_mv = \S+$} $railstep] {lindex $line 2}} {0.5 0.8}
test railstep.no_table {lindex [run tclsh $figures_script railstep [file join $cases bias_good]] 0} 1
test noise.suspects {figure_of [run_figures noise noise_good] noise_suspect_devices} 2
test noise.no_devices {lindex [run tclsh $figures_script noise [file join $cases noise_no_devices]] 0} 1
