# Plots of the datasheet from the run folders that signoff leaves
#
# Usage: tclsh scripts/datasheet.tcl [-work DIR] [-plots DIR] RUNS...
# RUNS are build/signoff/rembar or the --out folders of signoff sim.

source [file join [file dirname [info script]] figures.tcl]

namespace eval datasheet {
    variable corners {typical slow_cold fast_hot}
    variable conditions {
        typical {tt 3.3 27 ""}
        slow_cold {ss 2.1 -40 "high R and C"}
        fast_hot {ff 3.6 125 "low R and C"}
    }
    variable colours {typical "#1f4e9c" slow_cold "#2e8b3a" fast_hot "#c0392b"}
    # Load case of the PSRR plot
    variable psrr_case {10p 1u}
    variable psrr_case_words "10 pF and 1 uA on vref"
    variable burst_lead 50e-6
    variable png_limit 300000
}

# Run folders

# The one run folder of a bench at a corner among the given folders. Two
# runs of the same bench and corner would leave the plot's source unclear.
proc datasheet::find_run {folders bench corner} {
    set found {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            error "no run folder $folder"
        }
        set path [file join $folder spec $bench $corner]
        if {[file isdirectory $path]} {
            lappend found $path
        }
    }
    if {![llength $found]} {
        error "no run of bench $bench at corner $corner under [join $folders {, }]"
    }
    if {[llength $found] > 1} {
        error "bench $bench at corner $corner has two runs: [join $found {, }]"
    }
    return [lindex $found 0]
}

# Readers

# Vref against temperature from tc.dat, every point in the ready state and
# the whole range from -40 to 125 C covered
proc datasheet::tc_curve {run} {
    set table [measure::read_table [file join $run tc.dat]]
    figures::check_ready $table
    set temperature [measure::column $table temperature]
    set vref [measure::column $table vref]
    set rows [lsort -real -index 0 [lmap t $temperature v $vref {list $t $v}]]
    if {[lindex $rows 0 0] > -40 || [lindex $rows end 0] < 125} {
        error [format "%s/tc.dat covers %g to %g C, not -40 to 125 C" $run [lindex $rows 0 0] [lindex $rows end 0]]
    }
    return $rows
}

# vref over vbat in dB against frequency, for one load case of the psrr bench
proc datasheet::psrr_curve {run load current} {
    set table [measure::read_table [file join $run psrr-$load-$current.dat]]
    set rows {}
    foreach f [measure::column $table frequency] \
            a [measure::column $table vref] b [measure::column $table vref:im] \
            c [measure::column $table vbat] d [measure::column $table vbat:im] {
        if {$f <= 0} {
            error "$run/psrr-$load-$current.dat has the frequency $f"
        }
        lappend rows [list $f [expr {[measure::magnitude_db $a $b] - [measure::magnitude_db $c $d]}]]
    }
    return $rows
}

# Start-up: time in us, battery, rail, Vref and ready. The battery comes in
# a table of its own, written from the same transient.
proc datasheet::startup_waves {run} {
    set table [measure::read_table [file join $run startup.dat]]
    set battery_table [measure::read_table [file join $run startup_battery.dat]]
    set time [measure::column $table time]
    if {[measure::column $battery_table time] ne $time} {
        error "$run: startup.dat and startup_battery.dat have other time points"
    }
    set battery [measure::column $battery_table v(vbat)]
    return [waves $time $battery {*}[figures::columns $table vreg vref ready]]
}

# Battery bursts: the same columns from a little before the first case to
# the end of the run, so that Vref's scale shows the excursions
proc datasheet::burst_waves {run} {
    variable burst_lead
    set table [measure::read_table [file join $run burst.dat]]
    lassign [figures::columns $table time battery vreg vref ready case] time battery vreg vref ready case
    set first ""
    foreach t $time mark $case {
        if {$mark >= 0.5} {
            set first $t
            break
        }
    }
    if {$first eq ""} {
        error "$run/burst.dat holds no burst case"
    }
    set rows {}
    foreach row [waves $time $battery $vreg $vref $ready] {
        if {[lindex $row 0] >= 1e6 * ($first - $burst_lead)} {
            lappend rows $row
        }
    }
    return $rows
}

proc datasheet::waves {time args} {
    measure::check_axis $time [lindex $args 0]
    set rows {}
    for {set index 0} {$index < [llength $time]} {incr index} {
        set row [list [expr {1e6 * [lindex $time $index]}]]
        foreach column $args {
            lappend row [lindex $column $index]
        }
        lappend rows $row
    }
    return $rows
}

# Data files and the gnuplot script

proc datasheet::write_rows {path names rows} {
    set handle [open $path w]
    puts $handle "# [join $names { }]"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.9g $value}] " "]
    }
    close $handle
}

proc datasheet::quote {path} {
    if {[string first ' $path] >= 0} {
        error "gnuplot cannot take the path $path"
    }
    return '$path'
}

proc datasheet::panels {data output title axis} {
    set lines [list "set output [quote $output]" \
        "set multiplot layout 4,1 title [quote $title] margins 0.11,0.97,0.08,0.93 spacing 0,0.015" \
        $axis "set autoscale xfixmax" "unset xlabel" "set format x ''"]
    set panels {{2 "vbat (V)" "#1f4e9c"} {3 "Rail vreg (V)" "#2e8b3a"} {4 "Vref (V)" "#c0392b"} {5 "ready (V)" "#555555"}}
    foreach panel $panels {
        lassign $panel column ylabel colour
        # ready on a fixed logic scale, so that nanovolts of ripple on a high level stay flat
        if {$column == 5} {
            lappend lines "set format x '%g'" "set xlabel 'Time (us)'" "set yrange \[-0.2:2.1\]"
        }
        lappend lines "set ylabel [quote $ylabel]" \
            "plot [quote $data] using 1:$column with lines lw 1.5 lc rgb '$colour' notitle"
    }
    lappend lines "unset multiplot" "unset xlabel" "set yrange \[*:*\]" "set autoscale x"
    return $lines
}

# A corner as the key shows it, with its temperature where the plot is not
# against temperature
proc datasheet::label {corner {temperature 1}} {
    variable conditions
    lassign [dict get $conditions $corner] process battery degrees passives
    set words [list $process "$battery V"]
    if {$temperature} {
        lappend words "$degrees C"
    }
    if {$passives ne ""} {
        lappend words $passives
    }
    return "$corner ([join $words {, }])"
}

proc datasheet::gnuplot_script {work plots} {
    variable corners
    variable colours
    variable psrr_case_words
    set lines {
        "set terminal pngcairo size 800,520 font 'Sans,10'"
        "set grid"
        "set key bottom left"
    }

    set curves {}
    foreach corner $corners {
        lappend curves "[quote [file join $work tc-$corner.dat]] using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title [quote [label $corner 0]] noenhanced"
    }
    lappend lines "set output [quote [file join $plots vref_temperature.png]]" \
        "set title 'Vref against temperature in the ready state, tc bench'" \
        "set xlabel 'Temperature (C)'" "set ylabel 'Vref (V)'" "set format y '%.4f'" \
        "set xrange \[-40:125\]" "plot [join $curves {, }]" "set format y '%g'" "set xrange \[*:*\]"

    set curves {}
    foreach corner $corners {
        lappend curves "[quote [file join $work psrr-$corner.dat]] using 1:2 with lines lw 1.5 lc rgb '[dict get $colours $corner]' title [quote [label $corner]] noenhanced"
    }
    lappend lines "set output [quote [file join $plots psrr.png]]" \
        "set title 'PSRR from vbat to vref, $psrr_case_words, psrr bench'" \
        "set logscale x" "set format x '10^{%L}'" "set xlabel 'Frequency (Hz)'" "set ylabel 'vref / vbat (dB)'" \
        "set key top left" "plot [join $curves {, }]" "unset logscale x" "set format x '%g'"

    lappend lines "set terminal pngcairo size 800,800 font 'Sans,10'" "unset title"
    lappend lines {*}[panels [file join $work startup.dat] [file join $plots startup.png] \
        "Start-up from a 10 us battery ramp, typical, startup bench" "set xrange \[0:*\]"]
    lappend lines {*}[panels [file join $work burst.dat] [file join $plots burst.png] \
        "Battery bursts after ready, typical, burst bench" "set autoscale xfixmin"]
    return $lines
}

# Main

proc datasheet::gnuplot {} {
    set program [auto_execok gnuplot]
    if {$program eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    return $program
}

# A reader's result, with the run folder named in its error
proc datasheet::from_run {run reader args} {
    if {[catch {$reader $run {*}$args} result]} {
        error "$run: $result"
    }
    return $result
}

proc datasheet::make {work plots folders} {
    variable corners
    variable psrr_case
    variable png_limit
    set program [gnuplot]
    file mkdir $work $plots
    set work [file normalize $work]
    set plots [file normalize $plots]
    set sources {}

    foreach corner $corners {
        set run [find_run $folders tc $corner]
        write_rows [file join $work tc-$corner.dat] {temperature vref} [from_run $run tc_curve]
        lappend sources vref_temperature.png $run

        set run [find_run $folders psrr $corner]
        write_rows [file join $work psrr-$corner.dat] {frequency psrr_db} [from_run $run psrr_curve {*}$psrr_case]
        lappend sources psrr.png $run
    }
    set run [find_run $folders startup typical]
    write_rows [file join $work startup.dat] {time_us vbat vreg vref ready} [from_run $run startup_waves]
    lappend sources startup.png $run
    set run [find_run $folders burst typical]
    write_rows [file join $work burst.dat] {time_us vbat vreg vref ready} [from_run $run burst_waves]
    lappend sources burst.png $run

    set script [file join $work plots.gp]
    set handle [open $script w]
    puts $handle [join [gnuplot_script $work $plots] "\n"]
    close $handle

    set pictures [lsort -unique [dict keys $sources]]
    foreach picture $pictures {
        file delete [file join $plots $picture]
    }
    if {[catch {exec $program $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    foreach picture $pictures {
        set path [file join $plots $picture]
        if {![file exists $path]} {
            error "gnuplot wrote no $path"
        }
        set handle [open $path rb]
        set signature [::read $handle 8]
        close $handle
        if {$signature ne "\x89PNG\r\n\x1a\n"} {
            error "$path is not a PNG"
        }
        if {[file size $path] >= $png_limit} {
            error "$path is [file size $path] bytes, over $png_limit"
        }
    }

    # One line a run, for the captions
    set handle [open [file join $work runs.txt] w]
    foreach {picture run} $sources {
        puts $handle "$picture [file tail [file dirname $run]] [file tail $run] $run"
    }
    close $handle
    foreach picture $pictures {
        puts [format "%-22s %7d bytes" [file join $plots $picture] [file size [file join $plots $picture]]]
    }
}

proc datasheet::main {arguments} {
    set work build/datasheet
    set plots doc/plots
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -work {set work $value}
            -plots {set plots $value}
            default {error "unknown option $option"}
        }
        if {$value eq ""} {
            error "$option needs a folder"
        }
    }
    if {![llength $arguments]} {
        error "usage: tclsh scripts/datasheet.tcl \[-work DIR\] \[-plots DIR\] RUNS..."
    }
    make $work $plots $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
