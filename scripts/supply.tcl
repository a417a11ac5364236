# Figures of the battery-burst and supply-rejection benches

# Small-signal rejection in each load case that the deck wrote
proc figures::psrr {folder} {
    set files [lsort [glob -nocomplain -directory $folder psrr-*.dat]]
    if {[llength $files] != 4} {
        error "expected four load cases psrr-*.dat, found [llength $files]"
    }
    foreach path $files {
        set table [measure::read_table $path]
        set frequency [measure::column $table frequency]
        foreach name {vref vreg vbat} {
            set $name [list [measure::column $table $name] [measure::column $table $name:im]]
        }
        measure::figure psrr_1k_db [measure::ratio_db $frequency $vref $vbat 1e3]
        measure::figure psrr_10k_db [measure::ratio_db $frequency $vref $vbat 1e4]
        measure::figure psrr_10m_db [measure::ratio_db $frequency $vref $vbat 1e7]
        measure::figure rail_1k_db [measure::ratio_db $frequency $vreg $vbat 1e3]
        measure::figure core_1k_db [measure::ratio_db $frequency $vref $vreg 1e3]
        lassign [worst_ratio $frequency $vref $vbat 10 1e8] level where
        measure::figure psrr_worst_db $level
        measure::figure psrr_worst_hz $where
        lassign [worst_ratio $frequency $vref $vreg 10 1e8] level where
        measure::figure core_worst_db $level
        measure::figure core_worst_hz $where
    }
}

# Highest level in dB of a ratio of two complex columns over the sweep's
# points from low to high, and its frequency. The sweep must cover the band.
proc figures::worst_ratio {frequencies numerator denominator low high} {
    if {[lindex $frequencies 0] > $low * 1.001 || [lindex $frequencies end] < $high * 0.999} {
        error "the sweep does not cover $low to $high Hz"
    }
    lassign $numerator top_real top_imaginary
    lassign $denominator bottom_real bottom_imaginary
    set worst {}
    foreach f $frequencies a $top_real b $top_imaginary c $bottom_real d $bottom_imaginary {
        if {$f < $low * 0.999 || $f > $high * 1.001} {
            continue
        }
        set level [expr {[measure::magnitude_db $a $b] - [measure::magnitude_db $c $d]}]
        if {$worst eq "" || $level > [lindex $worst 0]} {
            set worst [list $level $f]
        }
    }
    return $worst
}

# 10 kHz ripple at both load currents: two periods to settle after it starts
# at 500 us, then three measured
proc figures::ripple {folder} {
    foreach current {0 1u} {
        set table [table $folder ripple-$current.dat]
        lassign [columns $table time vref ready battery] time vref ready battery
        set from 700e-6
        if {[measure::minimum $time $ready $from [lindex $time end]] < $figures::ready_level} {
            error "ready is not high during the ripple at $current"
        }
        set out [measure::amplitude $time $vref 1e4 $from 3]
        set in [measure::amplitude $time $battery 1e4 $from 3]
        measure::figure psrr_10k_db [expr {20 * log10($out / $in)}]
    }
}

# Battery bursts: each case runs from its first battery edge to the next case.
# Vref's excursion is taken from its mean over the 10 us before the case.
proc figures::burst {folder} {
    set table [table $folder burst.dat]
    lassign [columns $table time vref ready vreg case] time vref ready vreg case
    set starts {}
    set previous 0
    foreach t $time mark $case {
        set number [expr {round($mark)}]
        if {$number != $previous} {
            if {$number != $previous + 1} {
                error "case $number follows case $previous at $t"
            }
            lappend starts $t
            set previous $number
        }
    }
    if {![llength $starts]} {
        error "the run holds no burst case"
    }
    lappend starts [lindex $time end]

    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set from [lindex $starts $index]
        set to [lindex $starts [expr {$index + 1}]]
        if {$to - $from < 20e-6} {
            error "case [expr {$index + 1}] lasts less than 20 us"
        }
        if {[measure::minimum $time $ready [expr {$from - 10e-6}] $from] < $figures::ready_level} {
            error "ready is low before case [expr {$index + 1}]"
        }
        set before [measure::average $time $vref [expr {$from - 10e-6}] $from]
        set high [measure::maximum $time $vref $from $to]
        set low [measure::minimum $time $vref $from $to]
        set falls [llength [measure::crossings $time $ready $figures::ready_level fall $from]]
        set falls [expr {$falls - [llength [measure::crossings $time $ready $figures::ready_level fall $to]]}]
        measure::figure vreg_min_v [measure::minimum $time $vreg $from $to]
        measure::figure vreg_max_v [measure::maximum $time $vreg $from $to]
        measure::figure dvref_mv [expr {1e3 * max($high - $before, $before - $low)}]
        measure::figure ready_falls $falls
    }
}
