# Loop gain of the start-up reference's clamp, a command bench
#
# Usage: tclsh scripts/clamp_loop.tcl DECK
# Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR. The
# clamp's loop is inside rembar_startref, so the netlist is copied with the
# tap brought out as a port and the pair's gate moved onto a second port,
# clamp_sense, where the deck breaks the loop.

source [file join [file dirname [info script]] ready_point.tcl]

namespace eval clamp {}

proc clamp::open_loop {text} {
    set lines {}
    set inside 0
    set moved 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "rembar_startref"} {
            set inside 1
            set line "$line divider_tap clamp_sense"
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq "xmpairtap"} {
            if {[lindex $words 2] ne "divider_tap"} {
                error "xmpairtap's gate is [lindex $words 2], not divider_tap"
            }
            set line [join [lreplace $words 2 2 clamp_sense]]
            incr moved
        }
        lappend lines $line
    }
    if {$moved != 1} {
        error "found $moved pair devices xmpairtap in rembar_startref, not one"
    }
    return [join $lines "\n"]
}

proc clamp::run {deck folder header netlist} {
    set handle [open $netlist]
    set text [::read $handle]
    close $handle
    ready::write [file join $folder clamp_loop_cells.spice] [list [open_loop $text]]

    set handle [open $deck]
    set body [split [::read $handle] "\n"]
    close $handle
    # The corner's header comes last, so that its parameters win over the deck's.
    set lines [list [lindex $body 0] ".include \"[file join $folder clamp_loop_cells.spice]\""]
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend lines ".include \"$header\"" .end
        } else {
            lappend lines $line
        }
    }
    ready::write [file join $folder clamp_loop.sp] $lines
    ready::simulate $folder clamp_loop
    figures::clamp_loop $folder
}

proc clamp::run_deck {deck folder header netlist} {
    run [file normalize $deck] $folder $header $netlist
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ready::command_main clamp_loop DECK clamp::run_deck
}
