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
    # ngspice's first row can come a step after zero
    set start [expr {max($start, [lindex $time 0])}]
    set window_start [expr {$end - $figures::window}]
    if {$window_start <= $start} {
        error "the run ends too soon after the start at $start"
    }

    set final [measure::average $time $vref $window_start $end]
    dict set result vref_v $final
    dict set result vreg_v [measure::average $time $vreg $window_start $end]
    dict set result vreg_peak_v [measure::maximum $time $vreg $start $end]

    # Without ready there is no ready time, and the rows on it fail for want
    # of a figure, while the rail and Vref are still judged.
    if {[measure::minimum $time $ready $window_start $end] < $figures::ready_level} {
        puts stderr "ready is not high at the end of the run, so it gives no ready time"
        return $result
    }
    set rise [measure::first_cross $time $ready $figures::ready_level rise $start]
    set settled [measure::settle_time $time $vref $final $figures::settle_band]
    dict set result t_ready_us [expr {($rise - $start) * 1e6}]
    dict set result settle_margin_us [expr {($rise - $settled) * 1e6}]
    dict set result rise $rise
    return $result
}

proc figures::print_found {found names} {
    foreach name $names {
        if {[dict exists $found $name]} {
            measure::figure $name [dict get $found $name]
        }
    }
}

proc figures::startup {folder} {
    set table [table $folder startup.dat]
    print_found [start_up $table 0] {vref_v t_ready_us settle_margin_us vreg_v vreg_peak_v}

    # The divider is cut at the hand-over, which can come well before ready.
    lassign [columns $table time divider isupply handover] time divider isupply handover
    set end [lindex $time end]
    set cut [measure::first_cross $time $handover 0.5 fall]
    set before [expr {abs([measure::average $time $divider [expr {$cut - 10e-6}] $cut])}]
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
        print_found [start_up $table $release] {t_ready_us vreg_peak_v settle_margin_us}
    }
}

# Master bias alone: ib_core settles into a 10% band, and every output's
# final current
proc figures::bias {folder} {
    set table [table $folder bias.dat]
    set time [measure::column $table time]
    set end [lindex $time end]
    set core [measure::column $table core]
    set final [measure::average $time $core [expr {$end - 1e-6}] $end]
    if {abs($final) < 1e-9} {
        error "ib_core is below 1 nA at the end of the run"
    }
    measure::figure t_start_us [expr {1e6 * [measure::settle_time $time $core $final 0.1]}]
    foreach name {prereg core ready startref levels} {
        set value [measure::average $time [measure::column $table $name] [expr {$end - 1e-6}] $end]
        measure::figure ib_${name}_na [expr {1e9 * $value}]
    }
    measure::figure ibias_total_na [expr {1e9 * [measure::average $time [measure::column $table total] [expr {$end - 1e-6}] $end]}]
}

# Core alone: the settled change of Vref for the rail step at 300 us, with
# the kick off and then held on
proc figures::railstep {folder} {
    foreach name {railstep-off.dat railstep-on.dat} {
        set table [table $folder $name]
        lassign [columns $table time vref] time vref
        set before [measure::average $time $vref 290e-6 300e-6]
        set after [measure::average $time $vref 440e-6 450e-6]
        measure::figure dvref_mv [expr {1e3 * abs($after - $before)}]
    }
}

# Tian's two runs of one loop, as the complex pairs that measure::tian takes
proc figures::tian_run {path} {
    set table [measure::read_table $path]
    set pairs {}
    foreach a [measure::column $table node] b [measure::column $table node:im] \
            c [measure::column $table current_through] d [measure::column $table current_through:im] {
        lappend pairs $a $b $c $d
    }
    return [list [measure::column $table frequency] $pairs]
}

proc figures::loop {folder} {
    foreach loop {core prereg} {
        foreach current {0 1u} {
            lassign [tian_run [file join $folder loop-$loop-v-$current.dat]] frequency one
            lassign [tian_run [file join $folder loop-$loop-i-$current.dat]] other two
            if {$frequency ne $other} {
                error "the two runs of the $loop loop at $current have other frequencies"
            }
            measure::figure ${loop}_pm_deg [measure::phase_margin $frequency [measure::tian $one $two]]
        }
    }
}

# Every point of a dc sweep must still be in the ready state.
proc figures::check_ready {table} {
    foreach ready [measure::column $table ready] start [measure::column $table start_hv] {
        if {$ready < $figures::ready_level || $start > 0.5} {
            error "a point of the sweep left the ready state (ready $ready V, start_hv $start V)"
        }
    }
}

proc figures::tc {folder {suffix ""}} {
    set table [table $folder tc.dat]
    check_ready $table
    set temperature [measure::column $table temperature]
    measure::figure tc${suffix}_ppm [measure::box_tc $temperature [measure::column $table vref]]
    set stage [measure::column $table stage1]
    measure::figure stage1${suffix}_min_v [tcl::mathfunc::min {*}$stage]
    measure::figure stage1${suffix}_max_v [tcl::mathfunc::max {*}$stage]
}

proc figures::loadreg {folder {suffix ""}} {
    set table [table $folder loadreg.dat]
    check_ready $table
    set vref [measure::column $table vref]
    measure::figure dvref${suffix}_mv [expr {1e3 * ([tcl::mathfunc::max {*}$vref] - [tcl::mathfunc::min {*}$vref])}]
}

# Output noise from 10 Hz to 100 kHz, and the devices whose share the kit's
# models leave undefined or below zero, each named on standard error
proc figures::noise {folder {name vn_uvrms}} {
    set table [table $folder noise.dat]
    set noise [measure::rms_noise [measure::column $table frequency] [measure::column $table density] 10 1e5]
    measure::figure $name [expr {$noise * 1e6}]

    set path [file join $folder noise_devices.txt]
    if {![file readable $path]} {
        error "no per-device noise in $path"
    }
    set handle [open $path]
    set suspects 0
    set shares 0
    foreach line [split [::read $handle] "\n"] {
        if {[regexp {^(onoise_total\.\S+)\s*=\s*(\S+)} $line -> name value]} {
            incr shares
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0} {
                incr suspects
                puts stderr "noise: $name = $value"
            }
        }
    }
    close $handle
    if {$shares == 0} {
        error "$path lists no device's share of the output noise"
    }
    measure::figure noise_suspect_devices $suspects
}

proc figures::pd {folder} {
    set table [table $folder pd.dat]
    lassign [columns $table time ready isupply] time ready isupply
    set end [lindex $time end]
    if {[measure::maximum $time $ready [expr {$end - $figures::window}] $end] >= $figures::ready_level} {
        error "ready is high with pd high"
    }
    measure::figure ipd_na [expr {1e9 * [measure::average $time $isupply [expr {$end - $figures::window}] $end]}]
}

proc figures::mismatch {folder} {
    set table [table $folder mismatch.dat]
    lassign [columns $table time vref ready] time vref ready
    set end [lindex $time end]
    set from [expr {$end - $figures::window}]
    if {[measure::minimum $time $ready $from $end] < $figures::ready_level} {
        error "ready is not high at the end of the run"
    }
    measure::figure vref_mv [expr {1e3 * [measure::average $time $vref $from $end]}]
}

# The rail on the start-up reference while the battery is swept, at the
# samples inside the sweep's window
proc figures::startrail {folder} {
    set table [table $folder startrail.dat]
    lassign [columns $table time vreg sweep] time vreg sweep
    set inside {}
    foreach value $vreg flag $sweep {
        if {$flag >= 0.5} {
            lappend inside $value
        }
    }
    if {[llength $inside] < 2} {
        error "the sweep's window holds fewer than two samples"
    }
    measure::figure vreg_min_v [tcl::mathfunc::min {*}$inside]
    measure::figure vreg_max_v [tcl::mathfunc::max {*}$inside]
}

source [file join [file dirname [info script]] supply.tcl]
source [file join [file dirname [info script]] sequence.tcl]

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
