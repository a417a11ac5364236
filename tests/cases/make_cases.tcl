# Writes the synthetic waveform tables in this folder; their values are set here
#
# Usage: tclsh tests/cases/make_cases.tcl   (rewrites startup_*/ and restart_*/)

set here [file dirname [file normalize [info script]]]

proc write_table {path names rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.9e $value]
        }
        puts $handle " [join $fields {  }]"
    }
    close $handle
}

# Vref settles exponentially from 50 us with a 20 us time constant, ready
# rises over 1 us centred on 180 us, the rail has a 1.9 V bump at 100 us,
# the divider falls from 0.5 to 0.002 V at ready and the supply takes 12 uA.
proc start_up_rows {start {ready_falls 0}} {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$start + $step * 1e-6}]
        set local [expr {$step * 1e-6}]
        set vref [expr {$local < 50e-6 ? 0.0 : 1.2 * (1 - exp(-($local - 50e-6) / 20e-6))}]
        set ready [expr {$local < 179.5e-6 ? 0.0 : ($local > 180.5e-6 ? 1.8 : 1.8 * ($local - 179.5e-6) / 1e-6)}]
        if {$ready_falls && $local > 300e-6} {
            set ready 0.0
        }
        set vreg [expr {1.75 + max(0.0, 0.15 * (1 - abs($local - 100e-6) / 5e-6))}]
        set divider [expr {$local < 180e-6 ? 0.5 : ($local > 185e-6 ? 0.002 : 0.5 - 0.498 * ($local - 180e-6) / 5e-6)}]
        lappend rows [list $time $vref $ready $vreg 1.8 $divider 12e-6 $start]
    }
    return $rows
}

set names {time vref ready vreg dvdd divider isupply release}
write_table [file join $here startup_good startup.dat] $names [start_up_rows 0]
write_table [file join $here startup_ready_falls startup.dat] $names [start_up_rows 0 1]
write_table [file join $here startup_no_current startup.dat] [lrange $names 0 5] \
    [lmap row [start_up_rows 0] {lrange $row 0 5}]
write_table [file join $here restart_good restart_late.dat] $names [start_up_rows 420e-6]
write_table [file join $here restart_good restart_early.dat] $names [start_up_rows 130e-6]
