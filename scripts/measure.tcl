# Waveform and small-signal measurements on tables written by ngspice's wrdata

namespace eval measure {}

# Tables

# Writes rows of numbers under a header of names, as ngspice's wrdata lays a
# table out
proc measure::write_table {path names rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.9e $value}] {  }]"
    }
    close $handle
}

# A table is a dict of column name -> list of numbers. ngspice writes a complex
# vector as two columns under one name, so the second becomes NAME:im.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path: fewer than two rows of data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set names {}
    foreach name $header {
        if {[llength $names] && [lindex $names end] eq $name} {
            lappend names "$name:im"
        } else {
            lappend names $name
        }
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: the first line is not a header of names"
        }
        dict set table $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields under [llength $names] names"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $number: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (there are: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Time-domain waveforms

proc measure::check_axis {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 2} {
        error "a waveform needs two or more points on its axis"
    }
    set previous [lindex $x 0]
    foreach value [lrange $x 1 end] {
        if {$value < $previous} {
            error "the axis goes backwards at $value"
        }
        set previous $value
    }
}

proc measure::at {x y where} {
    check_axis $x $y
    if {$where < [lindex $x 0] || $where > [lindex $x end]} {
        error "$where lies outside the waveform, [lindex $x 0] to [lindex $x end]"
    }
    set index 0
    while {[lindex $x [expr {$index + 1}]] < $where} {
        incr index
    }
    return [Between $x $y $index $where]
}

proc measure::Between {x y index where} {
    set x0 [lindex $x $index]
    set x1 [lindex $x [expr {$index + 1}]]
    set y0 [lindex $y $index]
    set y1 [lindex $y [expr {$index + 1}]]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($where - $x0) / ($x1 - $x0)}]
}

# Times at which y passes level, rising or falling, at or after from.
proc measure::crossings {x y level direction {from -inf}} {
    check_axis $x $y
    if {$direction ni {rise fall}} {
        error "a crossing is 'rise' or 'fall', not '$direction'"
    }
    set found {}
    for {set index 0} {$index < [llength $x] - 1} {incr index} {
        set y0 [expr {[lindex $y $index] - $level}]
        set y1 [expr {[lindex $y [expr {$index + 1}]] - $level}]
        if {$direction eq "rise" ? ($y0 < 0 && $y1 >= 0) : ($y0 > 0 && $y1 <= 0)} {
            set x0 [lindex $x $index]
            set x1 [lindex $x [expr {$index + 1}]]
            set when [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
            if {$when >= $from} {
                lappend found $when
            }
        }
    }
    return $found
}

proc measure::first_cross {x y level direction {from -inf}} {
    set found [crossings $x $y $level $direction $from]
    if {![llength $found]} {
        error "the waveform never [expr {$direction eq {rise} ? {rises} : {falls}}] through $level"
    }
    return [lindex $found 0]
}

# The time after which y stays within a relative band around final.
proc measure::settle_time {x y final tolerance} {
    check_axis $x $y
    if {$tolerance <= 0} {
        error "the settling band must be wider than zero"
    }
    set band [expr {abs($final) * $tolerance}]
    set last [expr {[llength $x] - 1}]
    if {abs([lindex $y $last] - $final) > $band} {
        error "the waveform ends outside the band around $final"
    }
    for {set index $last} {$index > 0} {incr index -1} {
        set before [expr {$index - 1}]
        set error0 [expr {[lindex $y $before] - $final}]
        if {abs($error0) > $band} {
            set edge [expr {$error0 > 0 ? $final + $band : $final - $band}]
            set x0 [lindex $x $before]
            set x1 [lindex $x $index]
            set y0 [lindex $y $before]
            set y1 [lindex $y $index]
            return [expr {$x0 + ($x1 - $x0) * ($edge - $y0) / ($y1 - $y0)}]
        }
    }
    return [lindex $x 0]
}

# Time-weighted mean over a window, by the trapezoid rule.
proc measure::average {x y from to} {
    check_axis $x $y
    if {$to <= $from} {
        error "the window $from to $to is empty"
    }
    set area 0.0
    set previous_x $from
    set previous_y [at $x $y $from]
    foreach xi $x yi $y {
        if {$xi <= $from} {
            continue
        }
        if {$xi >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($yi + $previous_y) * ($xi - $previous_x)}]
        set previous_x $xi
        set previous_y $yi
    }
    set end_y [at $x $y $to]
    set area [expr {$area + 0.5 * ($end_y + $previous_y) * ($to - $previous_x)}]
    return [expr {$area / ($to - $from)}]
}

proc measure::extreme {x y from to which} {
    check_axis $x $y
    set found [at $x $y $from]
    foreach xi $x yi $y {
        if {$xi > $from && $xi < $to} {
            set found [tcl::mathfunc::$which $found $yi]
        }
    }
    return [tcl::mathfunc::$which $found [at $x $y $to]]
}

proc measure::maximum {x y from to} {
    return [extreme $x $y $from $to max]
}

proc measure::minimum {x y from to} {
    return [extreme $x $y $from $to min]
}

# Amplitude of the component at frequency over a whole number of periods,
# resampled onto an even grid so that ngspice's uneven steps do not bias it.
proc measure::amplitude {x y frequency from periods} {
    if {$frequency <= 0 || $periods < 1 || $periods != int($periods)} {
        error "an amplitude needs a frequency above zero and a whole number of periods"
    }
    set span [expr {$periods / double($frequency)}]
    set to [expr {$from + $span}]
    check_axis $x $y
    if {$from < [lindex $x 0] || $to > [lindex $x end] * (1 + 1e-12)} {
        error "the waveform ends before $periods periods from $from"
    }
    set steps [expr {int($periods) * 256}]
    set real 0.0
    set imaginary 0.0
    set pi [expr {acos(-1)}]
    set index 0
    for {set step 0} {$step < $steps} {incr step} {
        set where [expr {$from + $span * $step / $steps}]
        while {$index < [llength $x] - 2 && [lindex $x [expr {$index + 1}]] < $where} {
            incr index
        }
        set value [Between $x $y $index $where]
        set angle [expr {2 * $pi * $frequency * ($where - $from)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary + $value * sin($angle)}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $steps}]
}

# Temperature coefficient in ppm/C by the box method.
proc measure::box_tc {temperatures values} {
    if {[llength $temperatures] != [llength $values] || [llength $values] < 3} {
        error "the box method needs three or more temperatures, each with a value"
    }
    set low [tcl::mathfunc::min {*}$temperatures]
    set high [tcl::mathfunc::max {*}$temperatures]
    if {$high <= $low} {
        error "the temperatures span nothing"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} {
        error "the values average to zero"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {1e6 * $spread / (abs($mean) * ($high - $low))}]
}

# Small-signal results

proc measure::magnitude_db {real imaginary} {
    set size [expr {hypot($real, $imaginary)}]
    if {$size <= 0} {
        error "a zero magnitude has no level in dB"
    }
    return [expr {20 * log10($size)}]
}

# Level in dB of the ratio of two complex columns at one frequency, taken
# between the neighbouring points in dB against log frequency.
proc measure::ratio_db {frequencies numerator denominator frequency} {
    lassign $numerator top_real top_imaginary
    lassign $denominator bottom_real bottom_imaginary
    set levels {}
    foreach a $top_real b $top_imaginary c $bottom_real d $bottom_imaginary {
        lappend levels [expr {[magnitude_db $a $b] - [magnitude_db $c $d]}]
    }
    set logs {}
    foreach f $frequencies {
        if {$f <= 0} {
            error "frequencies must be above zero"
        }
        lappend logs [expr {log10($f)}]
    }
    return [at $logs $levels [expr {log10($frequency)}]]
}

# Loop gain by Tian's method. Run one drives the series source (vx, ix are
# the node voltage on the driving side and the current through the source
# towards the loaded side); run two drives the shunt current into that node.
proc measure::tian {run_one run_two} {
    set gain {}
    foreach {ar ai br bi} $run_one {cr ci dr di} $run_two {
        # T = (2(AD - BC) - A + D) / (2(BC - AD) + A - D + 1)
        set adr [expr {$ar * $dr - $ai * $di}]
        set adi [expr {$ar * $di + $ai * $dr}]
        set bcr [expr {$br * $cr - $bi * $ci}]
        set bci [expr {$br * $ci + $bi * $cr}]
        set nr [expr {2 * ($adr - $bcr) - $ar + $dr}]
        set ni [expr {2 * ($adi - $bci) - $ai + $di}]
        set mr [expr {2 * ($bcr - $adr) + $ar - $dr + 1}]
        set mi [expr {2 * ($bci - $adi) + $ai - $di}]
        set size [expr {$mr * $mr + $mi * $mi}]
        if {$size == 0} {
            error "Tian's denominator is zero"
        }
        lappend gain [expr {($nr * $mr + $ni * $mi) / $size}] [expr {($ni * $mr - $nr * $mi) / $size}]
    }
    return $gain
}

# Phase margin in degrees where the loop gain (pairs of real and imaginary
# parts) first falls through unity. The phase is unwrapped from the first
# frequency, where a negative-feedback loop sits near zero degrees.
proc measure::phase_margin {frequencies gain} {
    if {[llength $gain] != 2 * [llength $frequencies] || [llength $frequencies] < 2} {
        error "the loop gain needs one complex value at each of two or more frequencies"
    }
    set pi [expr {acos(-1)}]
    set levels {}
    set phases {}
    set previous {}
    foreach {real imaginary} $gain {
        lappend levels [magnitude_db $real $imaginary]
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    if {abs([lindex $phases 0]) > 90} {
        error "the loop is not negative feedback at the lowest frequency"
    }
    if {[lindex $levels 0] <= 0} {
        error "the loop gain is below unity at the lowest frequency"
    }
    set logs {}
    foreach f $frequencies {
        lappend logs [expr {log10($f)}]
    }
    set crossing [first_cross $logs $levels 0 fall]
    return [expr {180 + [at $logs $phases $crossing]}]
}

# Integrated noise in V rms from a spectral density in V/sqrt(Hz).
proc measure::rms_noise {frequencies density from to} {
    set power {}
    foreach value $density {
        if {$value < 0} {
            error "a noise density below zero ($value) is not physical"
        }
        lappend power [expr {$value * $value}]
    }
    return [expr {sqrt([average $frequencies $power $from $to] * ($to - $from))}]
}

# Figures

proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name has no value"
    }
    puts [format "%s = %.6g" $name $value]
}
