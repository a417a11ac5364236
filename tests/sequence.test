# Known answers for the ramp, brown-out and re-arm figures, and the inner
# battery-domain nets of the netlist check

source [file join $root scripts figures.tcl]

proc figures_of {bench folder name} {
    lassign [run tclsh $::figures_script $bench [file join $::cases $folder]] code output
    if {$code} {
        error "exit $code: $output"
    }
    return [lmap line [regexp -all -inline -line "^$name = \\S+\$" $output] {lindex $line 2}]
}

# Spans with ready high: a rise at 1.5 and a fall at 3.5 on a unit-step axis,
# and a waveform that starts high and ends high

test sequence.spans {
    figures::high_spans {0 1 2 3 4 5} {0.0 0.0 2.0 2.0 0.0 0.0} 1.0
} {{1.5 3.5}}
test sequence.spans_open_ends {
    figures::high_spans {0 1 2 3 4 5} {2.0 0.0 0.0 2.0 2.0 2.0} 1.0
} {{0 0.5} {2.5 5}}
test sequence.spans_never {figures::high_spans {0 1 2} {0 0 0} 1} {}

# The range over a span takes y at its edges as well as inside it: from 1.5
# to 2.5 the samples hold 3 and the edges 2 and 6
test sequence.range {
    figures::range_over {0 1 2 3 4} {5.0 1.0 3.0 9.0 7.0} {{1.5 2.5}}
} {2.0 6.0}
test sequence.range_two_spans {
    figures::range_over {0 1 2 3 4} {5 1 3 9 7} {{0 1} {3 4}}
} {1 9}
test_error sequence.range_none {figures::range_over {0 1 2} {0 1 2} {}} "*never high*"

# Ramps: ready crosses 0.8 V at 149.889 us on the 1 us samples, 86.25 us after
# the 100 us ramp passes 2.1 V at 63.64 us, and 54.66 us before the 400 us ramp
# does at 254.55 us. While ready is high the rail stays within 1.70 to 1.85 V,
# though it peaks at 1.9 V before ready, and Vref strays by 2% whichever way
# the larger excursion goes.

test ramps.edges {figures_of ramps ramps_good ready_edges} {1 1}
test ramps.rail_min {figures_of ramps ramps_good vreg_ready_min_v} {1.7 1.7}
test ramps.rail_max {figures_of ramps ramps_good vreg_ready_max_v} {1.85 1.85}
test ramps.vref_error_both_orders {figures_of ramps ramps_good vref_ready_error_pct} {2 2}
test ramps.peak {figures_of ramps ramps_good vreg_peak_v} {1.9 1.9}
test ramps.ready_fast {lindex [figures_of ramps ramps_good t_ready_us] 0} 86.2525 0.001
test ramps.ready_before_range {lindex [figures_of ramps ramps_good t_ready_us] 1} -54.6566 0.001
test ramps.chatter {figures_of ramps ramps_chatter ready_edges} {1 2}
test ramps.one_ramp {lindex [run tclsh $figures_script ramps [file join $cases ramps_one]] 0} 1
test ramps.no_battery {
    lassign [run tclsh $figures_script ramps [file join $cases startup_good]] code output
    set code
} 1

# Brown-outs: the battery returns at 120.24 and 300.24 us, ready comes back
# at 179.89 and 399.89 us with one edge each, and the rail peaks at 1.9 and
# 1.8 V after the returns. With ready high and the battery in range the rail
# is flat at 1.75 V and Vref dips by 1.5%. Ready falls 2.85 us after the
# battery leaves its range, and in that time the rail falls to 1.45 V and
# Vref rises by 3%, which only the figures over every instant see.

test brownout.ready {figures_of brownout brownout_good t_ready_us} {59.6536 99.6536}
test brownout.peaks {figures_of brownout brownout_good vreg_peak_v} {1.9 1.8}
test brownout.edges {figures_of brownout brownout_good ready_edges} {1 1}
test brownout.rail {figures_of brownout brownout_good vreg_ready_min_v} 1.75
test brownout.vref {figures_of brownout brownout_good vref_ready_error_pct} 1.5
test brownout.rail_any {figures_of brownout brownout_good vreg_ready_any_min_v} 1.45
test brownout.vref_any {figures_of brownout brownout_good vref_ready_any_error_pct} 3
test brownout.fall {lsort -unique [figures_of brownout brownout_good t_ready_fall_us]} 2.84967
test brownout.no_table {lindex [run tclsh $figures_script brownout [file join $cases ramps_good]] 0} 1

# Vref may sit up to 0.5 V above the rail, and anywhere below it

test sequence.physical {figures::physical {0 1 2} {1.2 1.8 0.0} {1.75 1.35 3.0}} {}
test_error sequence.physical_vref_over_rail {
    figures::physical {0 1 2} {1.2 1.9 1.2} {1.75 1.35 1.75}
} "*1.9 V with the rail at 1.35 V at 1 s*"

# Spans of one list inside another's, cut at both ends
test sequence.overlap {figures::overlap {{0 10} {20 30}} {{5 25}}} {{5 10} {20 25}}
test sequence.overlap_none {figures::overlap {{0 10}} {{10 20}}} {}

# Re-arm: vdiv is 1.1875 V when start_hv rises at 101.25 us, and ready comes
# back 79.60 us after the pull-down ends at 110.35 us

test rearm.vdiv {figures_of rearm rearm_good vdiv_rearm_v} 1.1875
test rearm.lowest {list [figures_of rearm rearm_good vref_min_v] [figures_of rearm rearm_good vreg_min_v]} {0.3 1.5}
test rearm.peak {figures_of rearm rearm_good vreg_peak_v} 1.85
test rearm.ready {figures_of rearm rearm_good t_ready_us} 79.596
test rearm.no_table {lindex [run tclsh $figures_script rearm [file join $cases brownout_good]] 0} 1

# The netlist check flags a 1.8 V gate on a leaf's inner battery tap, but not
# a top-level net that only shares the name

test domains.inner_net {
    lassign [run tclsh [file join $root scripts check_domains.tcl] top [file join $cases domains_inner.spice]] code output
    list $code [regexp -all {has its} $output] [string match "*xs.xm1 * gate on xs.battery_tap*" $output]
} {1 1 1}

# Clamp loop: 51.83 degrees with a second pole at crossover, 90 with none

test clamp_loop.margins {
    lmap value [figures_of clamp_loop clamp_loop_good clamp_pm_deg] {format %.1f $value}
} {51.8 90.0}
test clamp_loop.one_battery {lindex [run tclsh $figures_script clamp_loop [file join $cases clamp_loop_one]] 0} 1

# The loop bench's netlist copy: the tap and the pair's gate become ports

source [file join $root scripts clamp_loop.tcl]
set clamp_cells ".subckt rembar_startref vbat vss vdiv\nxmpairtap load_gate divider_tap clamp_tail vss nfet\n.ends\n.subckt other a\nxmpairtap x divider_tap y z nfet\n.ends"
test clamp_loop.open {
    set lines [split [clamp::open_loop $clamp_cells] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 4]
} {{.subckt rembar_startref vbat vss vdiv divider_tap clamp_sense} {xmpairtap load_gate clamp_sense clamp_tail vss nfet} {xmpairtap x divider_tap y z nfet}}
test_error clamp_loop.no_pair {clamp::open_loop ".subckt rembar_startref a\n.ends"} "*found 0 pair devices*"
test_error clamp_loop.moved_gate {
    clamp::open_loop ".subckt rembar_startref a\nxmpairtap load_gate knee clamp_tail vss nfet\n.ends"
} "*gate is knee*"

# Start-up bench: the divider's share is taken across the hand-over, 30 us
# ahead of ready, so 1 mV after it over 0.5 V before it. The last 0.5 us of
# the window interpolates into the step, which gives 0.4938 V before.

test startup.divider_at_handover {
    lassign [run tclsh $figures_script startup [file join $cases startup_handover_early]] code output
    if {$code} {
        error $output
    }
    figure_of $output divider_ratio
} 0.002025 1e-6
