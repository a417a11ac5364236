# Figures of the logic bench's output, as scripts/logic.tcl reads them

set logic_check [interp create]
$logic_check eval [list source [file join $root scripts logic.tcl]]

proc logic_figure {name figure} {
    set handle [open [file join $::cases logic $name.txt]]
    set output [read $handle]
    close $handle
    $::logic_check eval [list logic::figure $output $figure]
}

test logic.failures {logic_figure good failures} 3
test logic.reset {logic_figure reset reset_unknowns} 2

# Missing, garbled or repeated figures fail
test_error logic.no_figure {logic_figure no_figure failures} "no 'failures = N' line*"
test_error logic.other_figure {logic_figure good reset_unknowns} "no 'reset_unknowns = N' line*"
test_error logic.garbled {logic_figure garbled failures} "*not a count"
test_error logic.twice {logic_figure twice failures} "*printed 2 times"

# A tree without the model fails before compiling
set logic_empty [file join $scratch logic_empty]
file delete -force $logic_empty
file mkdir $logic_empty
test_error logic.missing_files {$logic_check eval [list logic::run $logic_empty [file join $logic_empty run]]} "*rembar_ctrl.sv is missing"

interp delete $logic_check
