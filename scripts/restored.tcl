# Benches on the linear copy of res_xhigh_po, whose temperature coefficient and noise ngspice applies
#
# Usage: tclsh scripts/restored.tcl tc|loadreg|noise
# Run as a signoff command bench. The cells of $SIGNOFF_NETLIST are copied into
# $SIGNOFF_DIR/restored with every kit res_xhigh_po replaced by
# rembar_res_xhigh_po_linear (benches/common/res_xhigh_po_linear.spice), and
# the bench's own deck runs on that copy. Its figures carry "_restored" in
# their names. noise runs the deck on the kit's model as well and prints both.

source [file join [file dirname [info script]] ready_point.tcl]

namespace eval restored {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable copy [file join $root benches common res_xhigh_po_linear.spice]
}

# The netlist's text with each kit xhigh_po instance on the linear copy, and
# the number of instances replaced. An extracted layout names the kit's
# fixed-width subcircuits (sky130_fd_pr__res_xhigh_po_1p41 l=...), which take
# the copy with their width written out.
proc restored::substitute {text} {
    set count [regsub -all -nocase {(\s)sky130_fd_pr__res_xhigh_po(?=\s|$)} $text {\1rembar_res_xhigh_po_linear} text]
    foreach {suffix width} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        incr count [regsub -all -nocase "(\\s)sky130_fd_pr__res_xhigh_po_$suffix\\y" $text "\\1rembar_res_xhigh_po_linear w=$width" text]
    }
    return [list $text $count]
}

proc restored::netlist {source folder} {
    variable copy
    if {![file readable $source]} {
        error "no netlist $source"
    }
    set handle [open $source]
    set text [::read $handle]
    close $handle
    lassign [substitute $text] replaced count
    if {$count == 0} {
        error "$source holds no sky130_fd_pr__res_xhigh_po to replace"
    }
    file mkdir $folder
    set path [file join $folder cells.spice]
    set handle [open $path w]
    puts $handle "* $count res_xhigh_po instances on the linear copy"
    puts $handle ".include \"$copy\""
    puts $handle $replaced
    close $handle
    return $path
}

proc restored::run {bench folder header netlist} {
    set inside [file join $folder restored]
    set cells [netlist $netlist $inside]
    switch -- $bench {
        tc {
            ready::run tc $inside $header $cells _restored
        }
        loadreg {
            ready::run loadreg $inside $header $cells _restored
        }
        noise {
            ready::run noise $folder $header $netlist
            ready::run noise $inside $header $cells vn_restored_uvrms
        }
        default {
            error "no restored form of the bench '$bench'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ready::command_main restored tc|loadreg|noise restored::run
}
