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
    }
}

# 10 kHz ripple: two periods to settle after it starts at 500 us, then three measured
proc figures::ripple {folder} {
    set table [table $folder ripple.dat]
    lassign [columns $table time vref ready battery] time vref ready battery
    set from 700e-6
    if {[measure::minimum $time $ready $from [lindex $time end]] < $figures::ready_level} {
        error "ready is not high during the ripple"
    }
    set out [measure::amplitude $time $vref 1e4 $from 3]
    set in [measure::amplitude $time $battery 1e4 $from 3]
    measure::figure psrr_10k_db [expr {20 * log10($out / $in)}]
}
