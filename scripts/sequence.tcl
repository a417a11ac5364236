# Figures of the ramp, brown-out and re-arm benches

# Spans of time during which y is at or above level, as a list of start and
# end pairs, with the edges placed where y crosses level.
proc figures::high_spans {time y level} {
    measure::check_axis $time $y
    set spans {}
    set start [expr {[lindex $y 0] >= $level ? [lindex $time 0] : ""}]
    set edges {}
    foreach when [measure::crossings $time $y $level rise] {
        lappend edges [list $when rise]
    }
    foreach when [measure::crossings $time $y $level fall] {
        lappend edges [list $when fall]
    }
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge when direction
        if {$direction eq "rise"} {
            set start $when
        } elseif {$start ne ""} {
            lappend spans [list $start $when]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend spans [list $start [lindex $time end]]
    }
    return $spans
}

# Lowest and highest y over the spans, counting the samples inside them and
# y at both edges of each span.
proc figures::range_over {time y spans} {
    set low ""
    set high ""
    foreach span $spans {
        lassign $span from to
        set values [list [measure::at $time $y $from] [measure::at $time $y $to]]
        foreach t $time value $y {
            if {$t > $from && $t < $to} {
                lappend values $value
            }
        }
        foreach value $values {
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
        }
    }
    if {$low eq ""} {
        error "ready is never high"
    }
    return [list $low $high]
}

# The parts of the spans of one list that lie inside spans of the other
proc figures::overlap {spans others} {
    set found {}
    foreach span $spans {
        lassign $span from to
        foreach other $others {
            lassign $other start stop
            set low [expr {max($from, $start)}]
            set high [expr {min($to, $stop)}]
            if {$high > $low} {
                lappend found [list $low $high]
            }
        }
    }
    return $found
}

# A false operating point of the kit's xhigh_po can leave Vref far above the
# rail that supplies the core, which no circuit reaches. Such a run is refused
# rather than measured.
set figures::vref_over_rail 0.5

proc figures::physical {time vref vreg} {
    foreach when $time ref $vref rail $vreg {
        if {$ref > $rail + $figures::vref_over_rail} {
            error "Vref is $ref V with the rail at $rail V at $when s, a state no circuit reaches"
        }
    }
}

# What every instant with ready high shows, from one table: the number of
# rising edges of ready from the time from on, the rail's range and the
# largest Vref error in percent of its final value while ready is high, and
# the rail's peak. With within, a list of spans, only the instants inside
# them are judged. Returns a dict.
proc figures::while_ready {table from {within ""}} {
    lassign [columns $table time vref ready vreg] time vref ready vreg
    physical $time $vref $vreg
    set end [lindex $time end]
    set from [expr {max($from, [lindex $time 0])}]
    set window_start [expr {$end - $figures::window}]
    if {$window_start <= $from} {
        error "the run ends too soon after $from"
    }
    if {[measure::minimum $time $ready $window_start $end] < $figures::ready_level} {
        error "ready is not high at the end of the run"
    }
    set final [measure::average $time $vref $window_start $end]

    set spans {}
    foreach span [high_spans $time $ready $figures::ready_level] {
        lassign $span start stop
        if {$stop > $from} {
            lappend spans [list [expr {max($start, $from)}] $stop]
        }
    }
    if {$within ne ""} {
        set spans [overlap $spans $within]
    }
    lassign [range_over $time $vreg $spans] rail_low rail_high
    lassign [range_over $time $vref $spans] vref_low vref_high
    set error [expr {100.0 * max($vref_high - $final, $final - $vref_low) / $final}]

    dict set result edges [llength [measure::crossings $time $ready $figures::ready_level rise $from]]
    dict set result rail_low $rail_low
    dict set result rail_high $rail_high
    dict set result vref_error $error
    dict set result peak [measure::maximum $time $vreg $from $end]
    dict set result vref $final
    return $result
}

# One start-up from each battery ramp that the deck wrote
proc figures::ramps {folder} {
    set files [lsort [glob -nocomplain -directory $folder ramps-*.dat]]
    if {[llength $files] < 2} {
        error "expected two or more ramps ramps-*.dat, found [llength $files]"
    }
    ramp_figures $files
}

# The one ramp of the long bench
proc figures::ramps_long {folder} {
    ramp_figures [list [file join $folder ramps-10m.dat]]
}

proc figures::ramp_figures {files} {
    foreach path $files {
        set table [measure::read_table $path]
        set found [while_ready $table 0]
        lassign [columns $table time ready battery] time ready battery
        set in_range [measure::first_cross $time $battery 2.1 rise]
        set rise [measure::first_cross $time $ready $figures::ready_level rise]
        measure::figure ready_edges [dict get $found edges]
        measure::figure vreg_ready_min_v [dict get $found rail_low]
        measure::figure vreg_ready_max_v [dict get $found rail_high]
        measure::figure vref_ready_error_pct [dict get $found vref_error]
        measure::figure vreg_peak_v [dict get $found peak]
        measure::figure t_ready_us [expr {($rise - $in_range) * 1e6}]
    }
}

# Battery level below which the brown-out benches count the battery as out
# of its range
set figures::battery_low 2.0

# Each return of the battery from a brown-out: the rail's peak from the
# return to the next dip, the time ready takes to come back and its rising
# edges over the same stretch, and for each dip the time ready takes to fall
# after the battery leaves its range. Every instant with ready high is
# judged over the whole run from the first ready on.
proc figures::brownout {folder} {
    set table [table $folder brownout.dat]
    lassign [columns $table time ready vreg battery] time ready vreg battery
    set end [lindex $time end]
    set dips [measure::crossings $time $battery $figures::battery_low fall]
    set returns [measure::crossings $time $battery $figures::battery_low rise]
    set returns [lrange $returns 1 end]
    if {![llength $dips] || [llength $dips] != [llength $returns]} {
        error "the battery makes [llength $dips] dips and [llength $returns] returns after its ramp"
    }
    set first [measure::first_cross $time $ready $figures::ready_level rise]
    if {$first > [lindex $dips 0]} {
        error "ready is not high before the first dip"
    }

    foreach back $returns next [concat [lrange $dips 1 end] [list $end]] {
        set rises [measure::crossings $time $ready $figures::ready_level rise $back]
        set rises [lmap when $rises {expr {$when < $next ? $when : [continue]}}]
        if {![llength $rises]} {
            error "ready does not come back after the return at $back"
        }
        measure::figure vreg_peak_v [measure::maximum $time $vreg $back $next]
        measure::figure t_ready_us [expr {([lindex $rises 0] - $back) * 1e6}]
        measure::figure ready_edges [llength $rises]
    }

    # Ready needs a few microseconds to fall once the battery leaves its
    # range, so the rail and Vref are judged with the battery in range, and
    # over every instant apart.
    set in_range [high_spans $time $battery 2.1]
    set found [while_ready $table $first $in_range]
    measure::figure vreg_ready_min_v [dict get $found rail_low]
    measure::figure vreg_ready_max_v [dict get $found rail_high]
    measure::figure vref_ready_error_pct [dict get $found vref_error]
    set every [while_ready $table $first]
    measure::figure vreg_ready_any_min_v [dict get $every rail_low]
    measure::figure vref_ready_any_error_pct [dict get $every vref_error]
    foreach dip [measure::crossings $time $battery 2.1 fall [expr {[lindex $dips 0] - 20e-6}]] {
        set fall [measure::first_cross $time $ready $figures::ready_level fall $dip]
        measure::figure t_ready_fall_us [expr {($fall - $dip) * 1e6}]
    }
}

# Re-arm after a pull-down pulse on vref: the lowest Vref and rail, vdiv
# where start_hv rises again, the rail's peak and the time ready takes to
# come back after the pulse ends
proc figures::rearm {folder} {
    set table [table $folder rearm.dat]
    lassign [columns $table time vref ready vreg vdiv start pull] time vref ready vreg vdiv start pull
    set end [lindex $time end]
    set pulse [measure::first_cross $time $pull 1.0 rise]
    set release [measure::first_cross $time $pull 1.0 fall $pulse]
    if {[measure::minimum $time $ready [expr {$pulse - 10e-6}] $pulse] < $figures::ready_level} {
        error "ready is not high before the pull-down"
    }
    set rearm [measure::first_cross $time $start 0.5 rise $pulse]
    set rises [measure::crossings $time $ready $figures::ready_level rise $pulse]
    if {![llength $rises]} {
        error "ready does not come back after the pull-down"
    }
    measure::figure vref_min_v [measure::minimum $time $vref $pulse $end]
    measure::figure vreg_min_v [measure::minimum $time $vreg $pulse $end]
    measure::figure vdiv_rearm_v [measure::at $time $vdiv $rearm]
    measure::figure vreg_peak_v [measure::maximum $time $vreg $pulse $end]
    measure::figure t_ready_us [expr {([lindex $rises 0] - $release) * 1e6}]
    measure::figure ready_edges [llength $rises]

    set found [while_ready $table $release]
    measure::figure vreg_ready_min_v [dict get $found rail_low]
    measure::figure vref_ready_error_pct [dict get $found vref_error]
}

# Phase margin of the start-up reference's clamp at each battery voltage
# that the loop bench wrote
proc figures::clamp_loop {folder} {
    set found 0
    foreach path [lsort [glob -nocomplain -directory $folder clamp-loop-v-*.dat]] {
        set battery [string range [file rootname [file tail $path]] 13 end]
        lassign [tian_run $path] frequency one
        lassign [tian_run [file join $folder clamp-loop-i-$battery.dat]] other two
        if {$frequency ne $other} {
            error "the two runs of the clamp loop at $battery V have other frequencies"
        }
        measure::figure clamp_pm_deg [measure::phase_margin $frequency [measure::tian $one $two]]
        incr found
    }
    if {$found < 2} {
        error "expected the clamp loop at two battery voltages, found $found"
    }
}
