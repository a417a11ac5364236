# Figures of the REMBAR benches from the tables their decks write
#
# Usage: tclsh scripts/figures.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR, the run folder of the bench.

source [file join [file dirname [info script]] measure.tcl]

namespace eval figures {}

proc figures::table {folder name} {
    return [measure::read_table [file join $folder $name]]
}

proc figures::columns {table args} {
    set found {}
    foreach name $args {
        lappend found [measure::column $table $name]
    }
    return $found
}

# Logic level of ready: half the lowest dvdd of any corner.
set figures::ready_level 0.8

# Settling band of Vref for the ready flag
set figures::settle_band 0.01

# Final window at the end of a transient
set figures::window 20e-6

# One start-up from a battery ramp or a pd release at start. Returns a dict.
proc figures::start_up {table start} {
    lassign [columns $table time vref ready vreg] time vref ready vreg
    set end [lindex $time end]
    set window_start [expr {$end - $figures::window}]
    if {$window_start <= $start} {
        error "the run ends too soon after the start at $start"
    }

    set final [measure::average $time $vref $window_start $end]
    if {[measure::minimum $time $ready $window_start $end] < $figures::ready_level} {
        error "ready is not high at the end of the run"
    }
    set rise [measure::first_cross $time $ready $figures::ready_level rise $start]
    set settled [measure::settle_time $time $vref $final $figures::settle_band]

    dict set result vref_v $final
    dict set result t_ready_us [expr {($rise - $start) * 1e6}]
    dict set result settle_margin_us [expr {($rise - $settled) * 1e6}]
    dict set result vreg_v [measure::average $time $vreg $window_start $end]
    dict set result vreg_peak_v [measure::maximum $time $vreg $start $end]
    dict set result rise $rise
    return $result
}

proc figures::startup {folder} {
    set table [table $folder startup.dat]
    set found [start_up $table 0]
    foreach name {vref_v t_ready_us settle_margin_us vreg_v vreg_peak_v} {
        measure::figure $name [dict get $found $name]
    }

    lassign [columns $table time divider isupply] time divider isupply
    set end [lindex $time end]
    set rise [dict get $found rise]
    set before [expr {abs([measure::average $time $divider [expr {$rise - 10e-6}] $rise])}]
    set after [expr {abs([measure::average $time $divider [expr {$end - $figures::window}] $end])}]
    if {$before <= 0} {
        error "the divider carries no current before ready"
    }
    measure::figure divider_ratio [expr {$after / $before}]
    measure::figure idd_ua [expr {1e6 * [measure::average $time $isupply [expr {$end - $figures::window}] $end]}]
}

# pd released at the time in the table's name list, once after ready and once
# just before it.
proc figures::restart {folder} {
    foreach name {restart_late.dat restart_early.dat} {
        set table [table $folder $name]
        set release [lindex [measure::column $table release] 0]
        set found [start_up $table $release]
        foreach figure {t_ready_us vreg_peak_v settle_margin_us} {
            measure::figure $figure [dict get $found $figure]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh figures.tcl BENCH \[FOLDER\]"
        exit 2
    }
    lassign $argv bench folder
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "figures: give the run folder, or set SIGNOFF_DIR"
            exit 2
        }
        set folder $env(SIGNOFF_DIR)
    }
    if {[info commands figures::$bench] eq ""} {
        puts stderr "figures: no bench '$bench'"
        exit 2
    }
    if {[catch {figures::$bench $folder} message]} {
        puts stderr "figures $bench: $message"
        exit 1
    }
}
