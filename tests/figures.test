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

test startup.ready_falls {
    lindex [run tclsh $figures_script startup [file join $cases startup_ready_falls]] 0
} 1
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
