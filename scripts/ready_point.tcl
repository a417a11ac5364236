# Small-signal and dc benches in the ready state
#
# Usage: tclsh scripts/ready_point.tcl BENCH
# Run as a signoff command bench: it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
# and writes into $SIGNOFF_DIR. An operating point of the whole IP can land
# in a start-up or zero-current state, so the bench's circuit first runs a
# start-up transient, and every node voltage at its end becomes a nodeset of
# the operating point under the bench's own analyses. The operating point
# must then agree with the transient on vref and ready. The deck's analyses
# find that vref in the variable vref_ready.

source [file join [file dirname [info script]] figures.tcl]

namespace eval ready {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Steps of at most 0.1 us through the start-up, as on the startup bench
    variable start_up "tran 0.25u 400u 0 0.1u uic"
    variable vref_tolerance 2e-3
    # Steps of at most 15 C, so each run starts near its own ready state
    variable temperatures {-40 -25 -10 5 15 27 40 55 70 85 100 115 125}
    # Vref may still move this much from one final window to the next
    variable step_settle 20e-6
}

# The deck's lines with the project's includes written out, and its .control
# section apart. Paths are taken from the including file's folder.
proc ready::flatten {path {depth 0}} {
    if {$depth > 8} {
        error "includes nest deeper than 8 levels at $path"
    }
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] "\n"]
    close $handle
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend found {*}[flatten [file join [file dirname $path] $name] [expr {$depth + 1}]]
        } elseif {$depth > 0 && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend found $line
        }
    }
    return $found
}

proc ready::split_deck {lines} {
    set circuit {}
    set control {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            if {$inside} {
                error "a .control section inside another"
            }
            set inside 1
        } elseif {$word eq ".endc"} {
            set inside 0
        } elseif {$word eq ".end"} {
            continue
        } elseif {$inside} {
            lappend control $line
        } else {
            lappend circuit $line
        }
    }
    if {$inside} {
        error "a .control section has no .endc"
    }
    if {![llength $control]} {
        error "the deck has no .control section with its analyses"
    }
    return [list $circuit $control]
}

proc ready::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc ready::simulate {folder name} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    # The decks write their tables into the folder they run in.
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log}]
    cd $here
    set handle [open $log]
    set text [::read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice on $name.sp: [string trim $line]"
        }
    }
    if {$failed} {
        error "ngspice on $name.sp exited with an error; see $log"
    }
    return $text
}

# Node voltages that ngspice's wrnodev wrote, as a dict.
proc ready::node_voltages {path} {
    if {![file readable $path]} {
        error "no node voltages in $path"
    }
    set handle [open $path]
    set voltages {}
    foreach line [split [::read $handle] "\n"] {
        if {[regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            if {![string is double -strict $value]} {
                error "$path: node $node has the voltage '$value'"
            }
            dict set voltages [string tolower $node] $value
        }
    }
    if {![dict size $voltages]} {
        error "$path holds no node voltage"
    }
    return $voltages
}

# The corner's temperature, where the temperature steps start
proc ready::corner_temperature {} {
    global env
    if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP does not give the corner's temperature"
    }
    return $env(SIGNOFF_TEMP)
}

# A start-up transient of the bench's circuit, and its node voltages at the
# end, which must be those of the ready state
proc ready::start_state {bench folder common corner} {
    variable start_up
    write [file join $folder state.sp] [list "* $bench: start-up into the ready state" {*}$common {*}$corner \
        .control "save v(vref) v(ready)" $start_up "wrnodev state.ic" .endc .end]
    simulate $folder state
    set state [node_voltages [file join $folder state.ic]]
    foreach node {vref ready} {
        if {![dict exists $state $node]} {
            error "the deck has no node $node"
        }
    }
    if {[dict get $state ready] < $figures::ready_level} {
        error "ready is low at the end of the start-up transient"
    }
    return $state
}

proc ready::run {bench folder header netlist {figure_arguments {}}} {
    variable root
    variable vref_tolerance
    if {$bench eq "tc"} {
        return [temperature_steps $folder $header $netlist {*}$figure_arguments]
    }
    lassign [split_deck [flatten [file join $root benches $bench.sp]]] circuit control
    set common [list ".include \"$netlist\"" {*}$circuit]
    # The corner's parameters come last, so that they win over the deck's defaults.
    set corner [list ".include \"$header\""]
    set state [start_state $bench $folder $common $corner]

    set nodesets {}
    dict for {node value} $state {
        lappend nodesets ".nodeset v($node)=$value"
    }
    # After ready the start-up divider floats between two open switches, and
    # an operating point with floating xhigh_po strings falls into gmin and
    # source stepping or an absurd solution. 1 Tohm from every node to ground
    # (1.2 pA at vref) defines them.
    lappend nodesets ".option rshunt=1e12"
    write [file join $folder ready.sp] [list "* $bench: analyses in the ready state" {*}$common {*}$nodesets {*}$corner \
        .control "set wr_singlescale" "set wr_vecnames" op "wrnodev point.ic" \
        "let vref_point = v(vref)" {set vref_ready = "$&vref_point"} {*}$control .endc .end]
    simulate $folder ready
    set point [node_voltages [file join $folder point.ic]]
    if {[dict get $point ready] < $figures::ready_level} {
        error "the operating point has ready low, so it is not the ready state"
    }
    set moved [expr {abs([dict get $point vref] - [dict get $state vref])}]
    if {$moved > $vref_tolerance} {
        error [format "the operating point's vref is %.2f mV from the start-up transient's" [expr {$moved * 1e3}]]
    }
    figures::$bench $folder {*}$figure_arguments
}

# Vref against temperature. From the ready state at the corner's temperature,
# two chains of runs step out to each end of the range, each run starting
# from the node voltages at the end of the one before and settling at its own
# temperature with the supplies held. A chip warmed or cooled slowly stays in
# its ready state the same way, and no run passes through a start-up.
proc ready::temperature_steps {folder header netlist {suffix ""}} {
    variable root
    variable temperatures
    variable step_settle
    lassign [split_deck [flatten [file join $root benches tc.sp]]] circuit control
    set common [list ".include \"$netlist\"" {*}$circuit]
    set corner [list ".include \"$header\""]
    set start [corner_temperature]
    set state [start_state tc $folder $common $corner]

    set hot {}
    set cold {}
    foreach degrees [lsort -real $temperatures] {
        if {$degrees > $start} {
            lappend hot $degrees
        } elseif {$degrees < $start} {
            set cold [linsert $cold 0 $degrees]
        }
    }
    set rows {}
    foreach chain [list [list $start {*}$hot] $cold] {
        set voltages $state
        foreach degrees $chain {
            lassign [step $folder [format "step_%+g" $degrees] "tc: ready state at $degrees C" \
                $common $corner $control $voltages $degrees] found voltages
            lappend rows [list $degrees {*}$found]
        }
    }
    measure::write_table [file join $folder tc.dat] {temperature vref ready start_hv stage1} [lsort -real -index 0 $rows]
    figures::tc $folder $suffix
}

# One run of tc.sp's control from the node voltages of the run before, at its
# own temperature with the supplies held, and with any lines given in extra
# after the corner's (a battery of its own, for example). Returns what
# settled_step reads and the node voltages at the end.
proc ready::step {folder name title common corner control voltages degrees {extra {}}} {
    set initial {}
    dict for {node value} $voltages {
        lappend initial ".ic v($node)=$value"
    }
    write [file join $folder $name.sp] [list "* $title" {*}$common {*}$initial {*}$corner {*}$extra \
        .control "alterparam settled = 1" reset "option temp = $degrees" {*}$control .endc .end]
    file delete -force [file join $folder step.dat] [file join $folder step.ic]
    simulate $folder $name
    file rename -force [file join $folder step.dat] [file join $folder $name.dat]
    file rename -force [file join $folder step.ic] [file join $folder $name.ic]
    return [list [settled_step [file join $folder $name.dat]] [node_voltages [file join $folder $name.ic]]]
}

# The end of one step in temperature: Vref, ready, start_hv and the first
# stage averaged over the final window, once Vref has stopped moving
proc ready::settled_step {path} {
    variable step_settle
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set end [lindex $time end]
    set from [expr {$end - $figures::window}]
    set vref [measure::column $table vref]
    set drift [expr {[measure::average $time $vref $from $end] - [measure::average $time $vref [expr {$from - $figures::window}] $from]}]
    if {abs($drift) > $step_settle} {
        error [format "%s: Vref still moves %.1f uV over the final window" [file tail $path] [expr {$drift * 1e6}]]
    }
    set found {}
    foreach name {vref ready start_hv stage1} {
        lappend found [measure::average $time [measure::column $table $name] $from $end]
    }
    return $found
}

# Entry of a signoff command bench: one argument, the run's environment, and
# a non-zero exit with the message when the bench cannot give its figures.
proc ready::command_main {tool usage command} {
    global argv env
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh $tool.tcl $usage"
        exit 2
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "$tool: $name is not set; run it as a signoff command bench"
            exit 2
        }
    }
    if {[catch {{*}$command [lindex $argv 0] $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ready::command_main ready_point BENCH ready::run
}
