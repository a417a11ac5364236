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
    variable start_up "tran 0.25u 600u uic"
    variable vref_tolerance 2e-3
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

proc ready::run {bench folder header netlist {figure_arguments {}}} {
    variable root
    variable start_up
    variable vref_tolerance
    lassign [split_deck [flatten [file join $root benches $bench.sp]]] circuit control
    set common [list ".include \"$netlist\"" {*}$circuit]
    # The corner's parameters come last, so that they win over the deck's defaults.
    set corner [list ".include \"$header\""]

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
