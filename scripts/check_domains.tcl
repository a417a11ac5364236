# Battery-domain nets may reach 5 V devices only
#
# Usage: tclsh scripts/check_domains.tcl TOP NETLIST...
# Exits 1 when a 1.8 V MOS has a terminal on a battery-domain net: vbat, start_hv, pd_hv,
# vdiv or pass_gate of TOP, or a net of that name list's second half inside any leaf.

source [file join [file dirname [info script]] netlist.tcl]

namespace eval domains {
    variable battery_nets {vbat start_hv pd_hv vdiv pass_gate}
    # inner nets of the leaves that swing with the battery
    variable battery_inner {battery_feed battery_tap park bound_ref}
    variable low_voltage {^sky130_fd_pr__[np]fet_01v8}
    variable any_mos {^sky130_fd_pr__[np]fet_}
}

proc domains::check {top paths} {
    variable faults {}
    variable devices 0
    set circuits [netlist::read $paths]
    netlist::walk $circuits $top domains::visit
    return [list $devices $faults]
}

proc domains::visit {element path nodes} {
    variable battery_nets
    variable battery_inner
    variable low_voltage
    variable any_mos
    variable faults
    variable devices
    set model [dict get $element model]
    if {![regexp $any_mos $model]} {
        return
    }
    incr devices
    if {![regexp $low_voltage $model]} {
        return
    }
    if {[llength $nodes] != 4} {
        error "$path ($model) has [llength $nodes] terminals, not d g s b"
    }
    foreach terminal {drain gate source body} node $nodes {
        set local [lindex [split $node .] end]
        if {$node in $battery_nets || ($local ne $node && $local in $battery_inner)} {
            lappend faults "$path ($model) has its $terminal on $node"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh check_domains.tcl TOP NETLIST..."
        exit 2
    }
    if {[catch {domains::check [lindex $argv 0] [lrange $argv 1 end]} result]} {
        puts stderr "check_domains: $result"
        exit 1
    }
    lassign $result devices faults
    if {$devices == 0} {
        puts stderr "check_domains: no MOS device below [lindex $argv 0]"
        exit 1
    }
    foreach fault $faults {
        puts $fault
    }
    puts "check_domains: $devices MOS devices, [llength $faults] on a battery-domain net with a 1.8 V rating"
    exit [expr {[llength $faults] > 0}]
}
