# Total MIM capacitance of a design, each capacitor simulated alone at the corner
#
# Usage: tclsh scripts/mim.tcl HEADER FOLDER TOP NETLIST...
# Prints total_pf and writes mim.sp and mim.log in FOLDER. MOS capacitors
# (drain, source and body on one net) are printed beside it as mos_pf, each
# simulated alone with 1.8 V across its oxide, in inversion.

source [file join [file dirname [info script]] netlist.tcl]

namespace eval mim {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable mos {^sky130_fd_pr__([np])fet_}
    variable frequency 1e6
    variable oxide_bias 1.8
}

proc mim::collect {element path nodes} {
    variable model
    variable mos
    variable found
    variable gates
    set name [dict get $element model]
    if {$name eq $model} {
        lappend found [list $path [dict get $element params]]
    } elseif {[regexp $mos $name -> type] && [llength $nodes] == 4} {
        lassign $nodes drain gate source body
        if {$drain eq $source && $source eq $body && $gate ne $drain} {
            lappend gates [list $path $name $type [dict get $element params]]
        }
    }
}

proc mim::capacitors {top paths} {
    variable found {}
    variable gates {}
    netlist::walk [netlist::read $paths] $top mim::collect
    return $found
}

# MOS capacitors found by the last call of capacitors
proc mim::mos_capacitors {} {
    variable gates
    return $gates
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
    variable oxide_bias
    set index 0
    foreach capacitor [mos_capacitors] {
        incr index
        lassign $capacitor path name type values
        set params {}
        dict for {key value} $values {
            lappend params "$key=$value"
        }
        # The gate sits above the body for an nfet and below it for a pfet.
        set bias [expr {$type eq "n" ? $oxide_bias : -$oxide_bias}]
        lappend lines "vmos$index gate$index 0 dc $bias ac 1" "xmos$index 0 gate$index 0 0 $name [join $params]"
    }
    lappend lines .control "ac lin 1 $frequency $frequency"
    for {set index 1} {$index <= [llength $capacitors]} {incr index} {
        lappend lines "let farads$index = abs(i(vcap$index)) / (2 * pi * $frequency)" "print farads$index"
    }
    for {set index 1} {$index <= [llength [mos_capacitors]]} {incr index} {
        lappend lines "let mos$index = abs(i(vmos$index)) / (2 * pi * $frequency)" "print mos$index"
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
    set gates [mos_capacitors]
    set mos_sum 0.0
    for {set index 1} {$index <= [llength $gates]} {incr index} {
        if {![regexp -line "^mos$index = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
            error "no capacitance printed for [lindex $gates [expr {$index - 1}] 0]"
        }
        set mos_sum [expr {$mos_sum + $value}]
    }
    return [list [llength $capacitors] [expr {$sum * 1e12}] [llength $gates] [expr {$mos_sum * 1e12}]]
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
    lassign $result count total mos_count mos_total
    puts "capacitors = $count"
    puts [format "total_pf = %.6g" $total]
    puts "mos_capacitors = $mos_count"
    puts [format "mos_pf = %.6g" $mos_total]
}
