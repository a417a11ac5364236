# Writes the synthetic tables of the ramp, brown-out and re-arm benches; their values are set here
#
# Usage: tclsh tests/cases/make_sequence_cases.tcl

set here [file dirname [file normalize [info script]]]

source [file join $here tables.tcl]

# A triangle of height size and half-width half centred on middle
proc bump {time middle half size} {
    return [expr {$size * max(0.0, 1 - abs($time - $middle) / $half)}]
}

# Ready rises over 1 us centred on rise, and falls again over 1 us centred on
# fall when fall is given
proc ready_at {time rise {fall ""}} {
    set level [expr {min(1.8, max(0.0, 1.8 * ($time - $rise + 0.5e-6) / 1e-6))}]
    if {$fall ne "" && $time > $fall - 0.5e-6} {
        set level [expr {min($level, max(0.0, 1.8 * ($fall + 0.5e-6 - $time) / 1e-6))}]
    }
    return $level
}

# Battery ramp to 3.3 V over ramp. On the 1 us samples ready crosses 0.8 V at
# rise - 0.111 us. Until 2 us before that the rail sits at 1.2 V with a 1.9 V
# bump at 100 us; from then on
# ready is high it is 1.75 V with a bump to 1.85 V at 250 us and a dip to
# 1.70 V at 300 us. Vref is 1.2 V with a 1% bump at 250 us and a 2% dip at
# 300 us, or the other way round with swapped set.
proc ramp_rows {ramp rise {swapped 0} {fall ""} {again ""}} {
    set rows {}
    for {set step 0} {$step <= 500} {incr step} {
        set time [expr {$step * 1e-6}]
        set battery [expr {min(3.3, 3.3 * $time / $ramp)}]
        set ready [ready_at $time $rise $fall]
        if {$again ne ""} {
            set ready [expr {max($ready, [ready_at $time $again])}]
        }
        set up [expr {$swapped ? 0.024 : 0.012}]
        set down [expr {$swapped ? 0.012 : 0.024}]
        set vref [expr {1.2 + [bump $time 250e-6 5e-6 $up] - [bump $time 300e-6 5e-6 $down]}]
        if {$time < $rise - 2e-6} {
            set vreg [expr {1.2 + [bump $time 100e-6 5e-6 0.7]}]
        } else {
            set vreg [expr {1.75 + [bump $time 250e-6 5e-6 0.1] - [bump $time 300e-6 5e-6 0.05]}]
        }
        lappend rows [list $time $vref $ready $vreg $battery]
    }
    return $rows
}

set names {time vref ready vreg battery}
write_table [file join $here ramps_good ramps-100u.dat] $names [ramp_rows 100e-6 150e-6]
write_table [file join $here ramps_good ramps-1m.dat] $names [ramp_rows 400e-6 200e-6 1]
write_table [file join $here ramps_chatter ramps-100u.dat] $names [ramp_rows 100e-6 150e-6]
write_table [file join $here ramps_chatter ramps-1m.dat] $names [ramp_rows 100e-6 150e-6 0 180e-6 220e-6]
write_table [file join $here ramps_one ramps-100u.dat] $names [ramp_rows 100e-6 150e-6]

# Brown-outs: the battery ramps to 3.3 V over 10 us, dips to 1.6 V from 100
# to 120.5 us and from 200.5 to 300.5 us, leaving its range at 100.706 and
# 200.706 us on the samples. Ready is high from 49.889 us to 103.556 us, from
# 179.889 us to 203.556 us and from 399.889 us on, so it falls 2.85 us after
# the battery leaves. The rail peaks at 1.9 V at 150 us and 1.8 V at 350 us,
# and Vref dips by 1.5% at 190 us. With the battery out of range and ready
# still high, at 102 us, the rail falls to 1.45 V and Vref rises by 3%.
proc brownout_rows {} {
    set rows {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 1e-6}]
        set battery [expr {min(3.3, 3.3 * $time / 10e-6)}]
        foreach {from to} {100.5e-6 120.5e-6 200.5e-6 300.5e-6} {
            if {$time > $from && $time < $to} {
                set battery 1.6
            }
        }
        set ready [expr {max([ready_at $time 50e-6 103.5e-6], [ready_at $time 180e-6 203.5e-6], [ready_at $time 400e-6])}]
        set vreg [expr {1.75 + [bump $time 150e-6 5e-6 0.15] + [bump $time 350e-6 5e-6 0.05] - [bump $time 102e-6 1e-6 0.3]}]
        set vref [expr {1.2 - [bump $time 190e-6 5e-6 0.018] + [bump $time 102e-6 1e-6 0.036]}]
        lappend rows [list $time $vref $ready $vreg $battery]
    }
    return $rows
}
write_table [file join $here brownout_good brownout.dat] {time vref ready vreg battery} [brownout_rows]

# Re-arm: the pull-down is high from 100.25 to 110.25 us, start_hv rises at 101.25 us
# while vdiv falls from 1.2 V by 10 mV/us from 100 us, and ready comes back
# at 189.944 us on the 0.5 us samples. Vref dips to 0.3 V at 105 us and the rail to 1.5 V at
# 120 us, and the rail peaks at 1.85 V at 150 us.
proc rearm_rows {} {
    set rows {}
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 0.5e-6}]
        set pull [expr {$time > 100.25e-6 && $time < 110.25e-6 ? 3.3 : 0.0}]
        set start [expr {$time > 101.25e-6 && $time < 180.25e-6 ? 1.0 : 0.0}]
        set vdiv [expr {$time < 100e-6 ? 1.2 : max(1.0, 1.2 - 1e4 * ($time - 100e-6))}]
        set ready [expr {max([ready_at $time 50e-6 100.5e-6], [ready_at $time 190e-6])}]
        set vref [expr {1.2 - [bump $time 105e-6 5e-6 0.9]}]
        set vreg [expr {1.75 - [bump $time 120e-6 10e-6 0.25] + [bump $time 150e-6 5e-6 0.1]}]
        lappend rows [list $time $vref $ready $vreg $vdiv $start $pull]
    }
    return $rows
}
write_table [file join $here rearm_good rearm.dat] {time vref ready vreg vdiv start pull} [rearm_rows]

# Clamp loop: the loop bench's Tian runs, 51.83 degrees at 2.1 V and 90 at
# 3.6 V, taken from the loop case
file mkdir [file join $here clamp_loop_good]
foreach {battery loop} {2.1 core 3.6 prereg} {
    foreach run {v i} {
        file copy -force [file join $here loop_good loop-$loop-$run-0.dat] [file join $here clamp_loop_good clamp-loop-$run-$battery.dat]
    }
}
file mkdir [file join $here clamp_loop_one]
foreach run {v i} {
    file copy -force [file join $here loop_good loop-core-$run-0.dat] [file join $here clamp_loop_one clamp-loop-$run-2.1.dat]
}

# Start-up whose hand-over falls at 149.5 us, 30 us ahead of ready at
# 179.889 us: the divider carries 0.5 V until 150 us and 1 mV after it
set rows {}
for {set step 0} {$step <= 400} {incr step} {
    set time [expr {$step * 1e-6}]
    set vref [expr {$time < 50e-6 ? 0.0 : 1.2 * (1 - exp(-($time - 50e-6) / 20e-6))}]
    set handover [expr {$time < 149.5e-6 ? 1.0 : 0.0}]
    set divider [expr {$time < 150e-6 ? 0.5 : 0.001}]
    lappend rows [list $time $vref [ready_at $time 180e-6] 1.75 1.8 $divider 12e-6 0 $handover]
}
write_table [file join $here startup_handover_early startup.dat] {time vref ready vreg dvdd divider isupply release handover} $rows
