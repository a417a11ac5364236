# Readers of scripts/datasheet.tcl on the run folders of tests/cases

set datasheet_script [file join $root scripts datasheet.tcl]
source $datasheet_script

set datasheet_runs [file join $cases datasheet_runs]
set datasheet_bad [file join $cases datasheet_bad]

# Finding a run

test datasheet.find {
    file tail [file dirname [datasheet::find_run [list $datasheet_runs] psrr slow_cold]]
} psrr
test_error datasheet.find_missing {
    datasheet::find_run [list [file join $cases datasheet_other]] tc slow_cold
} "*no run of bench tc at corner slow_cold*"
test_error datasheet.find_twice {
    datasheet::find_run [list $datasheet_runs [file join $cases datasheet_other]] tc typical
} "*two runs*"
test_error datasheet.find_no_folder {
    datasheet::find_run [list [file join $cases no_such_runs]] tc typical
} "*no run folder*"

# Vref against temperature: 1.2 V at 27 C plus 10 uV/C, 1 mV up at slow_cold

set curve [datasheet::tc_curve [file join $datasheet_runs spec tc slow_cold]]
test datasheet.tc_points {llength $curve} 13
test datasheet.tc_cold {lindex $curve 0 1} 1.20033 1e-7
test datasheet.tc_hot {lindex $curve end 1} 1.20198 1e-7
test datasheet.tc_axis {lindex $curve end 0} 125 1e-9
test_error datasheet.tc_short {
    datasheet::tc_curve [file join $datasheet_bad spec tc short]
} "*covers -40* to 100*"
test_error datasheet.tc_garbled {
    datasheet::tc_curve [file join $datasheet_bad spec tc garbled]
} "*fields under*"
test_error datasheet.tc_no_table {
    datasheet::tc_curve [file join $datasheet_runs spec psrr typical]
} "*no table*tc.dat*"

# PSRR of the full-load case: -40 dB at 1 kHz, 20 dB a decade

set curve [datasheet::psrr_curve [file join $datasheet_runs spec psrr typical] 10p 1u]
test datasheet.psrr_points {llength $curve} 15
test datasheet.psrr_1k {lindex [lsearch -exact -inline -real -index 0 $curve 1e3] 1} -40 1e-9
test datasheet.psrr_100k {lindex [lsearch -exact -inline -real -index 0 $curve 1e5] 1} 0 1e-9
test datasheet.psrr_10 {lindex $curve 2 1} -80 1e-9
test datasheet.psrr_other_case {
    lindex [datasheet::psrr_curve [file join $datasheet_runs spec psrr typical] 1p 0] 0 1
} -70 1e-9
test_error datasheet.psrr_real_only {
    datasheet::psrr_curve [file join $datasheet_bad spec psrr real] 10p 1u
} "*no column vref:im*"
test_error datasheet.psrr_no_case {
    datasheet::psrr_curve [file join $datasheet_runs spec psrr typical] 10p 0
} "*no table*psrr-10p-0.dat*"

# Start-up: time in us, then battery, rail, Vref and ready

set waves [datasheet::startup_waves [file join $datasheet_runs spec startup typical]]
test datasheet.startup_rows {llength $waves} 301
test datasheet.startup_order {lmap value [lindex $waves 5] {format %.4g $value}} {5 1.65 0.179 0 0}
test datasheet.startup_time {lindex $waves 100 0} 100 1e-9
test datasheet.startup_rail {lindex $waves 25 2} 0.895 1e-9
test datasheet.startup_vref {lindex $waves 55 3} 0.6 1e-9
test datasheet.startup_ready {lindex $waves 100 4} 1.8 1e-9
test_error datasheet.startup_times_differ {
    datasheet::startup_waves [file join $datasheet_bad spec startup late]
} "*other time points*"
test_error datasheet.startup_no_battery {
    datasheet::startup_waves [file join $datasheet_bad spec startup alone]
} "*no table*startup_battery.dat*"

# Bursts from 50 us before the first case at 400 us

set waves [datasheet::burst_waves [file join $datasheet_runs spec burst typical]]
test datasheet.burst_start {lindex $waves 0 0} 350 1e-9
test datasheet.burst_rows {llength $waves} 251
test datasheet.burst_low {lmap value [lindex $waves 60] {format %.4g $value}} {410 2.1 1.79 1.195 1.8}
test_error datasheet.burst_no_case {
    datasheet::burst_waves [file join $datasheet_bad spec burst quiet]
} "*no burst case*"

test_error datasheet.run_named {
    datasheet::from_run [file join $datasheet_bad spec psrr real] psrr_curve 10p 1u
} "*psrr?real: no column vref:im*"

# The gnuplot script writes the four plots

test datasheet.outputs {
    lmap line [lsearch -all -inline [datasheet::gnuplot_script /work /plots] "set output *"] {file tail [string trim [lindex $line 2] ']}
} {vref_temperature.png psrr.png startup.png burst.png}

# Without gnuplot on the path the script stops before it reads a run
test datasheet.no_gnuplot {
    lassign [run env PATH=[file join $root no_such_folder] [info nameofexecutable] $datasheet_script \
        -work [file join $scratch datasheet] -plots [file join $scratch datasheet] $datasheet_runs] code output
    list $code [string match "*gnuplot is not installed*" $output]
} {1 1}
test datasheet.no_runs {
    lindex [run [info nameofexecutable] $datasheet_script -work [file join $scratch datasheet]] 0
} 1
