# Writes the synthetic waveform tables in this folder; their values are set here
#
# Usage: tclsh tests/cases/make_cases.tcl
# The hand-written files beside them (*.spice, table_*.dat, noise_good/noise_devices.txt) are not touched.

set here [file dirname [file normalize [info script]]]

source [file join $here tables.tcl]

# Vref settles exponentially from 50 us with a 20 us time constant, ready
# rises over 1 us centred on 180 us, the rail has a 1.9 V bump at 100 us,
# the divider falls from 0.5 to 0.002 V at ready and the supply takes 12 uA.
# The hand-over (start_hv over vbat) falls from 1 to 0 at 179.5 us.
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
        set handover [expr {$local < 179.5e-6 ? 1.0 : 0.0}]
        lappend rows [list $time $vref $ready $vreg 1.8 $divider 12e-6 $start $handover]
    }
    return $rows
}

set names {time vref ready vreg dvdd divider isupply release handover}
write_table [file join $here startup_good startup.dat] $names [start_up_rows 0]
write_table [file join $here startup_ready_falls startup.dat] $names [start_up_rows 0 1]
write_table [file join $here startup_no_current startup.dat] [lrange $names 0 5] \
    [lmap row [start_up_rows 0] {lrange $row 0 5}]
write_table [file join $here restart_good restart_late.dat] $names [start_up_rows 420e-6]
write_table [file join $here restart_good restart_early.dat] $names [start_up_rows 130e-6]

# Rejection: vbat is 1 V everywhere; vref is -60 dB at 1 kHz and -40 dB at
# 10 MHz, except in the 1 pF, 0 A case at -30 dB; vreg is -40 dB at 1 kHz.
foreach load {1p 10p} {
    foreach current {0 1u} {
        set high [expr {$load eq "1p" && $current eq "0" ? 0.0316227766 : 0.01}]
        set rows {}
        foreach f {10 100 1e3 1e4 1e6 1e7 1e8} vref [list 1e-3 1e-3 1e-3 2e-3 5e-3 $high $high] {
            lappend rows [list $f 0 $vref 0.01 0 1 0]
        }
        write_table [file join $here psrr_good psrr-$load-$current.dat] {frequency vref vref vreg vreg vbat vbat} $rows
        if {$load ne "10p" || $current ne "1u"} {
            write_table [file join $here psrr_three psrr-$load-$current.dat] {frequency vref vref vreg vreg vbat vbat} $rows
        }
    }
}

# Tian's runs of one-way loops: the driving side is -G vy behind 1 kohm, the
# loaded side 9 kohm. The core loop is 1 MHz / jf with a second pole at
# 1 MHz (51.83 degrees); the pre-regulator's has no second pole (90 degrees).
proc complex_divide {ar ai br bi} {
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}
proc tian_rows {second_pole run} {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        # T = 1e5 / (1 + j f/10) / (1 + j f/second_pole), and G = T / 0.9
        set x [expr {$f / 10.0}]
        set y [expr {$second_pole > 0 ? $f / $second_pole : 0.0}]
        lassign [complex_divide 1e5 0 [expr {1 - $x * $y}] [expr {$x + $y}]] tr ti
        set gr [expr {$tr / 0.9}]
        set gi [expr {$ti / 0.9}]
        # size = G Zi + Zi + Zo with Zi 9k and Zo 1k
        set sr [expr {9e3 * $gr + 1e4}]
        set si [expr {9e3 * $gi}]
        if {$run eq "v"} {
            lassign [complex_divide [expr {-(9e3 * $gr + 1e3)}] [expr {-9e3 * $gi}] $sr $si] nr ni
            lassign [complex_divide 1 0 $sr $si] cr ci
        } else {
            lassign [complex_divide 9e6 0 $sr $si] nr ni
            lassign [complex_divide 1e3 0 $sr $si] cr ci
        }
        lappend rows [list $f $nr $ni $cr $ci]
    }
    return $rows
}
foreach loop {core prereg} pole {1e6 0} {
    foreach run {v i} {
        foreach current {0 1u} {
            write_table [file join $here loop_good loop-$loop-$run-$current.dat] \
                {frequency node node current_through current_through} [tian_rows $pole $run]
        }
    }
}

# Vref rises 20 uV/C from 1.2 V at -40 C: 3.3 mV over 165 C on a mean of
# 1.20165 V is 16.64 ppm/C. The first stage sits between 0.5 and 0.6 V.
set rows {}
set left {}
for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
    set vref [expr {1.2 + 20e-6 * ($temperature + 40)}]
    set stage [expr {0.5 + 0.1 * ($temperature + 40) / 165.0}]
    lappend rows [list $temperature $vref 1.8 0.0 $stage]
    lappend left [list $temperature $vref [expr {$temperature == 100 ? 0.1 : 1.8}] 0.0 $stage]
}
write_table [file join $here tc_good tc.dat] {temperature vref ready start_hv stage1} $rows
write_table [file join $here tc_left_ready tc.dat] {temperature vref ready start_hv stage1} $left

# Vref falls 1 mV per uA of load
set rows {}
for {set step 0} {$step <= 20} {incr step} {
    set current [expr {$step * 50e-9}]
    lappend rows [list $current [expr {1.2 - 1e3 * $current}] 1.8 0.0]
}
write_table [file join $here loadreg_good loadreg.dat] {i-sweep vref ready start_hv} $rows

# 100 nV/sqrt(Hz) from 10 Hz to 100 kHz is 31.62 uV rms
set rows {}
for {set k 0} {$k <= 80} {incr k} {
    lappend rows [list [expr {10 ** (1 + $k / 20.0)}] 1e-7]
}
write_table [file join $here noise_good noise.dat] {frequency density} $rows
write_table [file join $here noise_no_devices noise.dat] {frequency density} $rows

# 50 nA in power-down; and a case whose ready stays high
set rows {}
set high {}
for {set step 0} {$step <= 300} {incr step} {
    set time [expr {$step * 1e-6}]
    lappend rows [list $time 0.0 0.0 [expr {$step < 20 ? 1e-6 : 50e-9}]]
    lappend high [list $time 1.8 0.0 50e-9]
}
write_table [file join $here pd_good pd.dat] {time ready vreg isupply} $rows
write_table [file join $here pd_ready_high pd.dat] {time ready vreg isupply} $high

# A sample whose Vref settles at 1.2034 V
set rows {}
for {set step 0} {$step <= 500} {incr step} {
    set time [expr {$step * 1e-6}]
    lappend rows [list $time [expr {$step < 100 ? 0.0 : 1.2034}] [expr {$step < 200 ? 0.0 : 1.8}] 1.75]
}
write_table [file join $here mismatch_good mismatch.dat] {time vref ready vreg} $rows

# 50 mV of 10 kHz battery ripple from 500 us, 5 uV of it at vref with no
# load (-80 dB) and 10 uV with 1 uA (-73.98 dB)
set pi [expr {acos(-1)}]
foreach current {0 1u} out {5e-6 10e-6} {
    set rows {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 5e-7}]
        set phase [expr {$time < 500e-6 ? 0.0 : sin(2 * $pi * 1e4 * ($time - 500e-6))}]
        lappend rows [list $time [expr {1.2 + $out * $phase}] 1.8 [expr {3.3 + 0.05 * $phase}]]
    }
    write_table [file join $here ripple_good ripple-$current.dat] {time vref ready battery} $rows
    if {$current eq "0"} {
        write_table [file join $here ripple_one_load ripple-$current.dat] {time vref ready battery} $rows
    }
}

# The rail on the divider: a 2.5 V spike before the window, then 1.6 to 1.8 V
set rows {}
for {set step 0} {$step <= 1000} {incr step} {
    set time [expr {$step * 1e-6}]
    set vreg [expr {$step == 100 ? 2.5 : ($step < 250 ? 1.0 : 1.6 + 0.2 * ($step - 250) / 750.0)}]
    lappend rows [list $time $vreg [expr {$step < 250 ? 0.0 : 1.0}]]
}
write_table [file join $here startrail_good startrail.dat] {time vreg sweep} $rows

# Master bias: ib_core is 0 to 5 us, 300 nA to 10 us, then 245 nA; it enters
# its 10% band (269.5 nA) at 9.955 us on a 0.1 us grid.
set rows {}
for {set step 0} {$step <= 1000} {incr step} {
    set time [expr {$step * 1e-7}]
    set core [expr {$step < 50 ? 0.0 : ($step < 100 ? 300e-9 : 245e-9)}]
    lappend rows [list $time 240e-9 $core 98e-9 97e-9 49e-9 830e-9]
}
write_table [file join $here bias_good bias.dat] {time prereg core ready startref levels total} $rows

# Rail step: Vref moves from 1.2 V by +0.5 mV with the kick off and -0.8 mV
# with it on, with a 3 mV spike during the step that the settled change ignores
foreach name {railstep-off railstep-on} shift {0.5e-3 -0.8e-3} {
    set rows {}
    for {set step 0} {$step <= 450} {incr step} {
        set vref [expr {$step <= 300 ? 1.2 : ($step < 310 ? 1.203 : 1.2 + $shift)}]
        lappend rows [list [expr {$step * 1e-6}] $vref]
    }
    write_table [file join $here railstep_good $name.dat] {time vref} $rows
}

# One step in temperature, 100 us sampled every 0.5 us: Vref settles from 1 mV
# high with 5 us, or keeps drifting by 2 uV/us either way.
foreach {name law} {
    step_settled {1.2 + 1e-3 * exp(-$t / 5e-6)}
    step_rising {1.2 + 2.0 * $t}
    step_falling {1.2 - 2.0 * $t}
} {
    set rows {}
    for {set index 0} {$index <= 200} {incr index} {
        set t [expr {$index * 0.5e-6}]
        lappend rows [list $t [expr $law] 1.8 0.0 0.55]
    }
    write_table [file join $here tc_steps $name.dat] {time vref ready start_hv stage1} $rows
}
