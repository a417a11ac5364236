# House rules of the leaf netlists
#
# Usage: tclsh scripts/check_leaves.tcl NETLIST...
# Every element of a leaf is a kit device, every MOS has its junction areas
# and perimeters, and no instance of a project subcircuit carries m.

source [file join [file dirname [info script]] netlist.tcl]

namespace eval leaves {
    variable kit {^sky130_fd_pr__}
    variable mos {^sky130_fd_pr__[np]fet_}
    variable geometry {as ad ps pd}
}

proc leaves::check {paths} {
    variable kit
    variable mos
    variable geometry
    set circuits [netlist::read $paths]
    set faults {}
    set count 0
    dict for {name circuit} $circuits {
        foreach element [dict get $circuit elements] {
            incr count
            set here "$name.[dict get $element name]"
            set model [dict get $element model]
            set params [dict get $element params]
            if {$model eq ""} {
                lappend faults "$here is an ideal element, not a kit device"
            } elseif {[dict exists $circuits $model]} {
                foreach key {m mult} {
                    if {[dict exists $params $key]} {
                        lappend faults "$here gives $key= to $model, a subcircuit of the project's own"
                    }
                }
            } elseif {![regexp $kit $model]} {
                lappend faults "$here uses $model, which is neither a kit device nor a subcircuit here"
            } elseif {[regexp $mos $model]} {
                foreach key $geometry {
                    if {![dict exists $params $key]} {
                        lappend faults "$here ($model) has no $key"
                    }
                }
            }
        }
    }
    return [list $count $faults]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh check_leaves.tcl NETLIST..."
        exit 2
    }
    if {[catch {leaves::check $argv} result]} {
        puts stderr "check_leaves: $result"
        exit 1
    }
    lassign $result count faults
    if {$count == 0} {
        puts stderr "check_leaves: no element in [join $argv {, }]"
        exit 1
    }
    foreach fault $faults {
        puts $fault
    }
    puts "check_leaves: $count elements, [llength $faults] against the rules"
    exit [expr {[llength $faults] > 0}]
}
