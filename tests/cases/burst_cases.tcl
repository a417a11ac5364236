# Writes the synthetic burst and rejection tables of tests/supply.test
#
# Usage: tclsh tests/cases/burst_cases.tcl

set here [file dirname [file normalize [info script]]]

source [file join $here tables.tcl]

# A triangle of the given height, centred on middle, 4 us at its base
proc bump {time middle height} {
    return [expr {$height * max(0.0, 1 - abs($time - $middle) / 2e-6)}]
}

# Four cases from 200 us, 200 us apart, sampled every 0.5 us. Each case has
# its own rail dip and peak and its own Vref dip and rise, 10 us and 30 us
# after its start; ready falls twice in case 4.
proc burst_rows {{ready_before 1.8} {skip 0}} {
    set vreg_dips {0.20 0.05 0.10 0.01}
    set vreg_peaks {0.10 0.15 0.02 0.03}
    set vref_dips {10e-3 2e-3 9e-3 1e-3}
    set vref_rises {3e-3 4e-3 1e-3 6e-3}
    set rows {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 0.5e-6}]
        set case [expr {$time < 200e-6 ? 0 : min(4, int(($time + 1e-9) / 200e-6))}]
        if {$skip && $case >= 2} {
            incr case
        }
        set vreg 1.75
        set vref 1.2
        set ready 1.8
        set battery 3.6
        if {$case > 0} {
            set index [expr {min($case, 4) - 1}]
            set start [expr {200e-6 * ($index + 1)}]
            set vreg [expr {$vreg - [bump $time [expr {$start + 10e-6}] [lindex $vreg_dips $index]] \
                + [bump $time [expr {$start + 30e-6}] [lindex $vreg_peaks $index]]}]
            set vref [expr {$vref - [bump $time [expr {$start + 10e-6}] [lindex $vref_dips $index]] \
                + [bump $time [expr {$start + 30e-6}] [lindex $vref_rises $index]]}]
            set battery [expr {$time - $start < 50e-6 ? 2.1 : 3.6}]
            if {$index == 3 && (abs($time - $start - 20e-6) < 2e-6 || abs($time - $start - 60e-6) < 2e-6)} {
                set ready 0.0
            }
        }
        if {$time < 200e-6 && $time > 180e-6} {
            set ready $ready_before
        }
        lappend rows [list $time $vref $ready $vreg $battery $case]
    }
    return $rows
}

set names {time vref ready vreg battery case}
write_table [file join $here burst_good burst.dat] $names [burst_rows]
write_table [file join $here burst_not_ready burst.dat] $names [burst_rows 0.0]
write_table [file join $here burst_skipped burst.dat] $names [burst_rows 1.8 1]
write_table [file join $here burst_no_case burst.dat] [lrange $names 0 4] \
    [lmap row [burst_rows] {lrange $row 0 4}]
write_table [file join $here burst_no_step burst.dat] $names \
    [lmap row [burst_rows] {lreplace $row 5 5 0}]

# Rejection from 1 Hz to 100 MHz, 10 points a decade, vbat 1 V. vref is
# -70 dB with a peak in mid-band whose level and frequency differ per case.
# vreg is 20 dB above vref and at least -30 dB, apart from a point of its own
# that sets the core's worst. The 1 Hz point, outside the band, has vref at
# -10 dB and vref/vreg at +20 dB, and must be ignored.
set peaks {
    1p-0   {-28 158489.3192 -10 10}
    1p-1u  {-34 1e6 -18 1e4}
    10p-0  {-45 1e7 -5 3162277.66}
    10p-1u {-31 100 -15 1e8}
}
proc near {f where} {
    return [expr {abs(log10($f) - log10($where)) < 0.05}]
}
foreach {name peak} $peaks {
    lassign $peak vref_peak vref_where vreg_peak vreg_where
    set rows {}
    for {set step 0} {$step <= 80} {incr step} {
        set f [expr {10 ** ($step / 10.0)}]
        set vref [expr {[near $f $vref_where] ? $vref_peak : -70.0}]
        set vreg [expr {max(-30.0, $vref + 20)}]
        if {[near $f $vreg_where]} {
            set vreg [expr {$vref - $vreg_peak}]
        }
        if {$step == 0} {
            set vref -10.0
            set vreg -30.0
        }
        lappend rows [list $f [expr {10 ** ($vref / 20.0)}] 0 [expr {10 ** ($vreg / 20.0)}] 0 1 0]
    }
    write_table [file join $here psrr_peaks psrr-$name.dat] {frequency vref vref vreg vreg vbat vbat} $rows
    # The same sweep from 100 Hz, which leaves 10 to 100 Hz out of the band
    write_table [file join $here psrr_short psrr-$name.dat] {frequency vref vref vreg vreg vbat vbat} [lrange $rows 20 end]
}
