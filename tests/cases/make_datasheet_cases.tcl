# Writes the run folders of the datasheet tests; their values are set here
#
# Usage: tclsh tests/cases/make_datasheet_cases.tcl

set here [file dirname [file normalize [info script]]]

source [file join $here tables.tcl]

set runs [file join $here datasheet_runs spec]
file delete -force [file join $here datasheet_runs] [file join $here datasheet_other] [file join $here datasheet_bad]

# Vref rises 10 uV/C from 1.2 V at 27 C, plus 1 mV for each step of corner
set corners {typical slow_cold fast_hot}
foreach corner $corners offset {0 1e-3 2e-3} {
    set rows {}
    foreach temperature {-40 -25 -10 5 15 27 40 55 70 85 100 115 125} {
        lappend rows [list $temperature [expr {1.2 + $offset + 1e-5 * ($temperature - 27)}] 1.8 0 0.5]
    }
    write_table [file join $runs tc $corner tc.dat] {temperature vref ready start_hv stage1} $rows
}

# The full-load case rises 20 dB a decade through -40 dB at 1 kHz (vref 5 mV
# over vbat 0.5 V there), and the case without load sits at -70 dB, so that
# reading the wrong case shows.
foreach corner $corners {
    set full {}
    set empty {}
    for {set point 0} {$point <= 14} {incr point} {
        set frequency [expr {10 ** ($point / 2.0)}]
        set scale [expr {$frequency / 1e3}]
        lappend full [list $frequency [expr {3e-3 * $scale}] [expr {4e-3 * $scale}] 0.02 0 0.5 0]
        lappend empty [list $frequency 0 [expr {0.5 * 10 ** (-70 / 20.0)}] 0.02 0 0.5 0]
    }
    set names {frequency vref vref vreg vreg vbat vbat}
    write_table [file join $runs psrr $corner psrr-10p-1u.dat] $names $full
    write_table [file join $runs psrr $corner psrr-1p-0.dat] $names $empty
}

# Start-up at 1 us steps: the battery ramps to 3.3 V in 10 us, the rail
# reaches 1.79 V at 50 us, Vref 1.2 V at 80 us and ready rises at 100 us.
proc startup_rows {} {
    set rows {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 1e-6}]
        set battery [expr {min(3.3, 0.33 * $step)}]
        set rail [expr {min(1.79, 1.79 * $step / 50.0)}]
        set vref [expr {$step < 30 ? 0.0 : min(1.2, 1.2 * ($step - 30) / 50.0)}]
        set ready [expr {$step < 100 ? 0.0 : 1.8}]
        lappend rows [list $time $battery $rail $vref $ready]
    }
    return $rows
}
set startup [file join $runs startup typical]
write_table [file join $startup startup.dat] {time vref ready vreg divider isupply handover} \
    [lmap row [startup_rows] {list [lindex $row 0] [lindex $row 3] [lindex $row 4] [lindex $row 2] 0.5 10e-6 0}]
write_table [file join $startup startup_battery.dat] {time v(vbat)} [lmap row [startup_rows] {lrange $row 0 1}]

# Bursts at 1 us steps: the first case starts at 400 us, where the battery
# falls from 3.6 to 2.1 V for 50 us and Vref dips 5 mV.
set rows {}
for {set step 0} {$step <= 600} {incr step} {
    set time [expr {$step * 1e-6}]
    set low [expr {$step >= 400 && $step < 450}]
    set battery [expr {$low ? 2.1 : 3.6}]
    set vref [expr {$low ? 1.195 : 1.2}]
    set case [expr {$step < 400 ? 0 : 1}]
    lappend rows [list $time $vref 1.8 1.79 $battery $case]
}
write_table [file join $runs burst typical burst.dat] {time vref ready vreg battery case} $rows

# A second folder with its own tc run at typical, and broken runs
set other [file join $here datasheet_other spec]
file mkdir [file join $other tc]
file copy [file join $runs tc typical] [file join $other tc typical]

set bad [file join $here datasheet_bad spec]
set rows {}
foreach temperature {-40 -25 -10 5 15 27 40 55 70 85 100} {
    lappend rows [list $temperature 1.2 1.8 0 0.5]
}
write_table [file join $bad tc short tc.dat] {temperature vref ready start_hv stage1} $rows
write_table [file join $bad psrr real psrr-10p-1u.dat] {frequency vref vbat} {{10 1e-3 1} {100 1e-3 1}}
write_table [file join $bad startup late startup.dat] {time vref ready vreg} {{0 0 0 0} {1e-6 0 0 0} {2e-6 0 0 0}}
write_table [file join $bad startup late startup_battery.dat] {time v(vbat)} {{0 0} {1e-6 0} {3e-6 0}}
write_table [file join $bad startup alone startup.dat] {time vref ready vreg} {{0 0 0 0} {1e-6 0 0 0} {2e-6 0 0 0}}
write_table [file join $bad burst quiet burst.dat] {time vref ready vreg battery case} {{0 1.2 1.8 1.79 3.6 0} {1e-6 1.2 1.8 1.79 3.6 0}}

file mkdir [file join $bad tc garbled]
set handle [open [file join $bad tc garbled tc.dat] w]
puts $handle " temperature  vref  ready  start_hv  stage1"
puts $handle " -40  1.2  1.8  0  0.5"
puts $handle " 27  1.2  1.8"
puts $handle " 125  x1.2  1.8  0  0.5"
close $handle
