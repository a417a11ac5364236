# Known answers for the burst and rejection figures of scripts/supply.tcl

set supply_script [file join $root scripts figures.tcl]
source $supply_script

proc supply_run {bench folder} {
    lassign [run tclsh $::supply_script $bench [file join $::cases $folder]] code output
    if {$code} {
        error "exit $code: $output"
    }
    return $output
}

proc supply_values {output name} {
    return [lmap line [regexp -all -inline -line "^$name = \\S+\$" $output] {lindex $line 2}]
}

# Bursts: four cases, each with its own rail dip and peak and Vref dip and
# rise, so every case is printed in order and the larger side of Vref wins

set burst [supply_run burst burst_good]
test burst.rail_low {supply_values $burst vreg_min_v} {1.55 1.7 1.65 1.74}
test burst.rail_high {supply_values $burst vreg_max_v} {1.85 1.9 1.77 1.78}
test burst.vref {supply_values $burst dvref_mv} {10 4 9 6}
test burst.ready_falls {supply_values $burst ready_falls} {0 0 0 2}

test burst.not_ready {
    lassign [run tclsh $supply_script burst [file join $cases burst_not_ready]] code output
    list $code [string match "*ready is low before case 1*" $output]
} {1 1}
test burst.skipped_case {
    lassign [run tclsh $supply_script burst [file join $cases burst_skipped]] code output
    list $code [string match "*case 3 follows case 1*" $output]
} {1 1}
test burst.no_case_column {
    lassign [run tclsh $supply_script burst [file join $cases burst_no_case]] code output
    list $code [string match "*no column case*" $output]
} {1 1}
test burst.no_step {lindex [run tclsh $supply_script burst [file join $cases burst_no_step]] 0} 1
test burst.no_table {lindex [run tclsh $supply_script burst [file join $cases psrr_peaks]] 0} 1

# Rejection: each load case has its peak elsewhere; the 1 Hz point outside
# the band is higher than every peak and must not be picked

set peaks [supply_run psrr psrr_peaks]
test psrr.worst {supply_values $peaks psrr_worst_db} {-45 -31 -28 -34}
test psrr.worst_frequency {lmap value [supply_values $peaks psrr_worst_hz] {format %.4g $value}} {1e+07 100 1.585e+05 1e+06}
test psrr.core_worst {supply_values $peaks core_worst_db} {-5 -15 -10 -18}
test psrr.core_frequency {lmap value [supply_values $peaks core_worst_hz] {format %.4g $value}} {3.162e+06 1e+08 10 1e+04}
test psrr.short_sweep {
    lassign [run tclsh $supply_script psrr [file join $cases psrr_short]] code output
    list $code [string match "*does not cover 10 to 1e8 Hz*" $output]
} {1 1}

test psrr.worst_order {
    set frequencies {10 100 1000}
    set vbat {{1 1 1} {0 0 0}}
    lmap found [list [figures::worst_ratio $frequencies {{0.1 0.01 0.001} {0 0 0}} $vbat 10 1000] \
        [figures::worst_ratio $frequencies {{0.001 0.01 0.1} {0 0 0}} $vbat 10 1000]] {
        format "%.3f %g" {*}$found
    }
} {{-20.000 10} {-20.000 1000}}

# MOS capacitors beside the MIM total: two 100 um2 nfet_01v8 gates in
# inversion at about 7.9 fF/um2, and a diode-connected device that is no
# capacitor

set mos_header [file join $scratch supply_mim_header.spice]
set handle [open $mos_header w]
puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
close $handle
file mkdir [file join $scratch supply_mim]
set mos_output [lindex [run tclsh [file join $root scripts mim.tcl] $mos_header [file join $scratch supply_mim] top [file join $cases burst_mos_caps.spice]] 1]
test mim.mos_count {regexp -line {^mos_capacitors = 2$} $mos_output} 1
test mim.mos_total {
    if {![regexp -line {^mos_pf = (\S+)$} $mos_output -> total]} {
        error "no mos_pf in: $mos_output"
    }
    set total
} 1.575 0.08
test mim.mim_beside_mos {
    if {![regexp -line {^total_pf = (\S+)$} $mos_output -> total]} {
        error "no total_pf in: $mos_output"
    }
    set total
} 0.206 0.002
