# Total MIM capacitance of a design, each capacitor simulated alone at the corner
#
# Usage: tclsh scripts/mim.tcl HEADER FOLDER TOP NETLIST...
# Prints total_pf and writes mim.sp and mim.log in FOLDER.

source [file join [file dirname [info script]] netlist.tcl]

namespace eval mim {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable frequency 1e6
}

proc mim::collect {element path nodes} {
    variable model
    variable found
    if {[dict get $element model] eq $model} {
        lappend found [list $path [dict get $element params]]
    }
}

proc mim::capacitors {top paths} {
    variable found {}
    netlist::walk [netlist::read $paths] $top mim::collect
    return $found
}

proc mim::deck {header capacitors} {
    variable model
    variable frequency
    set lines [list "* MIM capacitors alone" ".include \"$header\""]
    set index 0
    foreach capacitor $capacitors {
        incr index
        set params {}
        dict for {key value} [lindex $capacitor 1] {
            lappend params "$key=$value"
        }
        lappend lines "vcap$index cap$index 0 dc 0 ac 1" "xcap$index cap$index 0 $model [join $params]"
    }
    lappend lines .control "ac lin 1 $frequency $frequency"
    for {set index 1} {$index <= [llength $capacitors]} {incr index} {
        lappend lines "let farads$index = abs(i(vcap$index)) / (2 * pi * $frequency)" "print farads$index"
    }
    lappend lines .endc .end
    return [join $lines "\n"]
}

proc mim::total {header folder top paths} {
    set capacitors [capacitors $top $paths]
    if {![llength $capacitors]} {
        error "no $mim::model below $top"
    }
    set deck [file join $folder mim.sp]
    set handle [open $deck w]
    puts $handle [deck $header $capacitors]
    close $handle

    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        error "ngspice failed on $deck: [string range $log end-300 end]"
    }
    set handle [open [file join $folder mim.log] w]
    puts $handle $log
    close $handle
    if {[regexp -line {^\s*(Error|error:).*$} $log line]} {
        error "ngspice: $line"
    }

    set sum 0.0
    for {set index 1} {$index <= [llength $capacitors]} {incr index} {
        if {![regexp -line "^farads$index = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
            error "no capacitance printed for [lindex $capacitors [expr {$index - 1}] 0]"
        }
        set sum [expr {$sum + $value}]
    }
    return [list [llength $capacitors] [expr {$sum * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh mim.tcl HEADER FOLDER TOP NETLIST..."
        exit 2
    }
    if {[catch {mim::total {*}[lrange $argv 0 2] [lrange $argv 3 end]} result]} {
        puts stderr "mim: $result"
        exit 1
    }
    lassign $result count total
    puts "capacitors = $count"
    puts [format "total_pf = %.6g" $total]
}
