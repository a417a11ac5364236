# The linear resistor copy put in place of the kit's xhigh_po

set restored_check [interp create]
$restored_check eval [list source [file join $root scripts restored.tcl]]

proc restored_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set restored_out [file join $scratch restored]
file delete -force $restored_out
set restored_cells [$restored_check eval [list restored::netlist [file join $cases restored cells.spice] $restored_out]]
set restored_body [restored_text $restored_cells]

# Five instances of the kit's resistor, in either case or as an extracted
# fixed-width subcircuit, and nothing else
test restored.count {regexp -line {^\* (\d+) res_xhigh_po} $restored_body -> found; set found} 5
test restored.lower {regexp -line {^xr1 top mid vss rembar_res_xhigh_po_linear w=1.41 l=14.5$} $restored_body} 1
test restored.upper {regexp -line {^XR2 mid bottom vss rembar_res_xhigh_po_linear w=1.41 l=14.5$} $restored_body} 1
test restored.line_end {regexp -line {^xr4 top vss vss rembar_res_xhigh_po_linear$} $restored_body} 1
test restored.other_model {regexp -line {^xr3 .* sky130_fd_pr__res_high_po_0p35 l=10$} $restored_body} 1
test restored.fixed_width {regexp -line {^XR0 a m vss rembar_res_xhigh_po_linear w=1.41 l=7.25$} $restored_body} 1
test restored.narrow_width {regexp -line {^XR1 m b vss rembar_res_xhigh_po_linear w=0.35 l=10 mult=1$} $restored_body} 1
test restored.longer_name {regexp -line {^xrx .* my_sky130_fd_pr__res_xhigh_po w=1 l=2$} $restored_body} 1
test restored.includes_copy {regexp -line {^\.include ".*res_xhigh_po_linear\.spice"$} $restored_body} 1

test_error restored.none {
    $restored_check eval [list restored::netlist [file join $cases restored no_resistor.spice] $restored_out]
} "*holds no sky130_fd_pr__res_xhigh_po*"
test_error restored.missing {
    $restored_check eval [list restored::netlist [file join $cases restored nosuchfile.spice] $restored_out]
} "*no netlist*"
test_error restored.unknown_bench {
    $restored_check eval [list restored::run psrr $restored_out header.spice [file join $cases restored cells.spice]]
} "*no restored form*"

# The copy's figures carry their own names beside the kit's
set restored_tc [lindex [run tclsh [file join $root scripts figures.tcl] tc [file join $cases tc_good]] 1]
test restored.tc_kit_name {regexp -line {^tc_ppm = } $restored_tc} 1
test restored.tc_suffix {
    set text [exec [info nameofexecutable] << "source [list [file join $root scripts figures.tcl]]; figures::tc [list [file join $cases tc_good]] _restored"]
    list [regexp -line {^tc_restored_ppm = 16\.64} $text] [regexp -line {^tc_ppm = } $text]
} {1 0}

interp delete $restored_check
