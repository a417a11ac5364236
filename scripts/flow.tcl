# rembar_ctrl through the stock OpenROAD flow on sky130hd, a command bench

namespace eval flow {}

# Worst setup and hold slack of each corner, from the report that
# flow/corner_slack.tcl writes: lines of "corner check slack"
proc flow::corner_slacks {path corners} {
    if {![file isfile $path]} {
        error "no corner slack report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set slacks [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(setup|hold)\s+(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s*$} \
                $line -> corner check slack]} {
            error "unread line in [file tail $path]: '$line'"
        }
        dict set slacks $corner $check $slack
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack for the $corner corner in [file tail $path]"
            }
        }
    }
    return $slacks
}

proc flow::worst {slacks check} {
    set worst ""
    dict for {corner checks} $slacks {
        set slack [dict get $checks $check]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Violations left after the detailed router's last iteration
proc flow::route_violations {path} {
    if {![file isfile $path]} {
        error "no routing metrics $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*("[^"]*"|[^,\s]+)} $text -> count]} {
        error "no detailedroute__route__drc_errors in [file tail $path]"
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "detailedroute__route__drc_errors is '$count', not a count"
    }
    return $count
}

proc flow::run {root work} {
    global env
    set config [file join $root flow config.mk]
    if {![file isfile $config]} {
        error "$config is missing"
    }
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # Flow
    set env(REMBAR_ROOT) $root
    set log [file join $work flow.log]
    set start [clock milliseconds]
    set status [catch {
        exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 >& $log
    }]
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    if {$status} {
        set handle [open $log]
        set tail [lrange [split [string trimright [read $handle]] \n] end-10 end]
        close $handle
        error "the flow stopped after $seconds s:\n[join $tail \n]"
    }
    puts "flow: $seconds s of wall time, log $log"

    # Figures
    set reports [file join $work reports sky130hd rembar_ctrl base]
    set logs [file join $work logs sky130hd rembar_ctrl base]
    set slacks [corner_slacks [file join $reports 6_corner_slack.rpt] {slow fast}]
    dict for {corner checks} $slacks {
        puts "flow: $corner setup [dict get $checks setup] ns, hold [dict get $checks hold] ns"
    }
    puts "setup_slack_ns = [worst $slacks setup]"
    puts "hold_slack_ns = [worst $slacks hold]"
    puts "route_violations = [route_violations [file join $logs 5_2_route.json]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }
    if {[catch {flow::run $root $work} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
