# Known answers for scripts/check_domains.tcl and scripts/mim.tcl

set domains_script [file join $root scripts check_domains.tcl]
set mim_script [file join $root scripts mim.tcl]

proc domains {top file} {
    return [run tclsh $::domains_script $top [file join $::cases $file]]
}

# Battery-domain nets

test domains.clean {lindex [domains top domains_clean.spice] 0} 0
test domains.counts {
    regexp {4 MOS devices, 0 on a battery} [lindex [domains top domains_clean.spice] 1]
} 1
test domains.gate_two_levels_down {
    lassign [domains top domains_bad.spice] code output
    list $code [regexp -all {has its gate on start_hv} $output] [string match *xb.xi1.xm2* $output]
} {1 2 1}
test domains.body {
    lassign [domains top domains_body.spice] code output
    list $code [string match "*xm1 (sky130_fd_pr__pfet_01v8) has its body on vbat*" $output]
} {1 1}
test domains.unended {lindex [domains top domains_open.spice] 0} 1
test domains.port_count {
    lassign [domains top domains_ports.spice] code output
    list $code [string match "*x1 has 2 nodes but cell has 3 ports*" $output]
} {1 1}
test domains.missing_file {lindex [domains top no_such.spice] 0} 1
test domains.missing_top {lindex [domains nokit_top domains_clean.spice] 0} 1

# MIM total: 2 fF/um2 on (w + 0.15)(l + 0.15) at the typical corner gives
# 2 x 206.0 fF + 409.0 fF = 0.8211 pF

set header [file join $scratch mim_header.spice]
set handle [open $header w]
puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
close $handle
file mkdir [file join $scratch mim]

test mim.three {
    lassign [run tclsh $mim_script $header [file join $scratch mim] top [file join $cases mim_three.spice]] code output
    if {$code || ![regexp -line {^total_pf = (\S+)$} $output -> total]} {
        error "exit $code: $output"
    }
    set total
} 0.8211 0.002
test mim.count {
    regexp -line {^capacitors = 3$} [lindex [run tclsh $mim_script $header [file join $scratch mim] top [file join $cases mim_three.spice]] 1]
} 1
test mim.none {
    lindex [run tclsh $mim_script $header [file join $scratch mim] top [file join $cases domains_clean.spice]] 0
} 1
test mim.no_header {
    lindex [run tclsh $mim_script [file join $scratch no_header.spice] [file join $scratch mim] top [file join $cases mim_three.spice]] 0
} 1

# House rules of the leaves

set leaves_script [file join $root scripts check_leaves.tcl]
test leaves.clean {lindex [run tclsh $leaves_script [file join $cases leaves_clean.spice]] 0} 0
test leaves.faults {
    lassign [run tclsh $leaves_script [file join $cases leaves_bad.spice]] code output
    list $code [string match "*cell.c1 is an ideal element*" $output] [string match "*cell.xm1 (sky130_fd_pr__nfet_01v8) has no pd*" $output] \
        [string match "*cell.xu1 gives m= to unit*" $output] [string match "*cell.xq1 uses nokit_pnp*" $output] \
        [string match "*4 against the rules*" $output]
} {1 1 1 1 1 1}
test leaves.missing {lindex [run tclsh $leaves_script [file join $cases no_such.spice]] 0} 1
test leaves.garbled {lindex [run tclsh $leaves_script [file join $cases domains_open.spice]] 0} 1
