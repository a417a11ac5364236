# Known answers for scripts/measure.tcl

source [file join $root scripts measure.tcl]

proc ramp {from to steps} {
    set values {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend values [expr {$from + ($to - $from) * $index / double($steps)}]
    }
    return $values
}

# Tables

test table.columns {
    set table [measure::read_table [file join $cases table_basic.dat]]
    list [dict keys $table] [measure::column $table v(b)]
} {{time v(a) v(b)} {1 0.9 0.8}}
test table.complex {
    set table [measure::read_table [file join $cases table_complex.dat]]
    list [measure::column $table h] [measure::column $table h:im]
} {{0.5 0.1} {-0.5 0.2}}
test_error table.missing {measure::read_table [file join $cases no_such.dat]} "no table*"
test_error table.garbled {measure::read_table [file join $cases table_garbled.dat]} "*line 3*not a number*"
test_error table.ragged {measure::read_table [file join $cases table_ragged.dat]} "*line 3: 2 fields under 3 names*"
test_error table.nan {measure::read_table [file join $cases table_nan.dat]} "*not a number*"
test_error table.no_column {
    measure::column [measure::read_table [file join $cases table_basic.dat]] v(c)
} "no column v(c)*"

# Crossings: a triangle that rises through 0.25 at 0.25 and falls through it at 1.75

set triangle_x {0 1 2}
set triangle_y {0 1 0}
test cross.rise {measure::first_cross $triangle_x $triangle_y 0.25 rise} 0.25 1e-12
test cross.fall {measure::first_cross $triangle_x $triangle_y 0.25 fall} 1.75 1e-12
test cross.from {measure::first_cross {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.0} 2.5 1e-12
test_error cross.never {measure::first_cross $triangle_x $triangle_y 2 rise} "*never rises*"
test_error cross.direction {measure::first_cross $triangle_x $triangle_y 0.5 up} "*'rise' or 'fall'*"

# Settling of 1 - exp(-t) into a 1% band takes ln(100) = 4.605

set settle_x [ramp 0 20 20000]
set settle_y [lmap t $settle_x {expr {1 - exp(-$t)}}]
test settle.exponential {measure::settle_time $settle_x $settle_y 1.0 0.01} 4.60517 0.002
test settle.from_above {
    measure::settle_time $settle_x [lmap t $settle_x {expr {1 + exp(-$t)}}] 1.0 0.01
} 4.60517 0.002
test settle.ringing {measure::settle_time {0 1 2 3 4} {1.0 1.2 1.0 0.97 1.0} 1.0 0.02} 3.333333 1e-5
test_error settle.unsettled {measure::settle_time {0 1 2} {0 0.5 0.8} 1.0 0.01} "*ends outside*"

# Averages and extremes

test average.line {measure::average {0 1 2} {0 1 2} 0 2} 1.0 1e-12
test average.window {measure::average {0 1 2} {0 1 2} 1 2} 1.5 1e-12
test average.uneven {measure::average {0 0.1 2} {0 0 1.9} 0 2} 0.9025 1e-12
test maximum.middle_high {measure::maximum {0 1 2 3} {1 3 2 1} 0 3} 3
test maximum.order {measure::maximum {0 1 2 3} {3 1 2 1} 0 3} 3
test maximum.late {measure::maximum {0 1 2 3} {1 2 1 3} 0 3} 3
test minimum.early {measure::minimum {0 1 2 3} {0.5 2 1 3} 0 3} 0.5
test minimum.late {measure::minimum {0 1 2 3} {3 2 1 0.5} 0 3} 0.5
test maximum.window {measure::maximum {0 1 2 3} {1 5 2 1} 2 3} 2
test_error average.outside {measure::average {0 1 2} {0 1 2} 1 3} "*outside*"
test_error average.backwards {measure::average {0 2 1} {0 1 2} 0 1} "*backwards*"

# Amplitude of a 50 mV, 10 kHz sine on 1.2 V, unevenly sampled

set sine_x {}
set step 0.0
for {set t 0.0} {$t <= 5e-4} {set t [expr {$t + 3e-7 + 2e-7 * sin($t * 7e4)}]} {
    lappend sine_x $t
}
set sine_y [lmap t $sine_x {expr {1.2 + 0.05 * sin(2 * acos(-1) * 1e4 * $t + 0.3)}}]
test amplitude.sine {measure::amplitude $sine_x $sine_y 1e4 1e-4 3} 0.05 2.5e-4
test amplitude.other_frequency {measure::amplitude $sine_x $sine_y 2e4 1e-4 6} 0.0 2.5e-4
test_error amplitude.short {measure::amplitude $sine_x $sine_y 1e4 1e-4 5} "*ends before*"
test_error amplitude.fraction {measure::amplitude $sine_x $sine_y 1e4 1e-4 2.5} "*whole number*"

# Box method: 6.6 mV over 165 C on 1.2033 V is 33.24 ppm/C, in either order

test tc.rising {measure::box_tc {-40 27 125} {1.2 1.2033 1.2066}} 33.241 0.01
test tc.falling {measure::box_tc {-40 27 125} {1.2066 1.2033 1.2}} 33.241 0.01
test tc.bowed {measure::box_tc {-40 27 125} {1.2 1.2066 1.2033}} 33.241 0.01
test_error tc.short {measure::box_tc {-40 125} {1.2 1.2066}} "*three or more*"

# Levels in dB: 1 mV over 1 V is -60 dB; halfway in log frequency between
# -60 dB at 100 Hz and -40 dB at 10 kHz lies -50 dB at 1 kHz

test ratio.exact {measure::ratio_db {1e3 1e4} {{1e-3 1e-2} {0 0}} {{1 1} {0 0}} 1e3} -60.0 1e-9
test ratio.between {measure::ratio_db {1e2 1e4} {{0 0} {1e-3 1e-2}} {{1 1} {0 0}} 1e3} -50.0 1e-9
test_error ratio.outside {measure::ratio_db {1e2 1e4} {{1 1} {0 0}} {{1 1} {0 0}} 1e6} "*outside*"

# Tian's method on a one-way loop: the driving side is -G vy behind Zo, the
# loaded side Zi to ground, so T = G Zi / (Zi + Zo) = 90 for G 100, Zo 1k, Zi 9k.

proc tian_runs {G Zo Zi} {
    set size [expr {$G * $Zi + $Zi + $Zo}]
    return [list [list [expr {-($G * $Zi + $Zo) / $size}] 0 [expr {1.0 / $size}] 0] \
                 [list [expr {$Zi * $Zo / $size}] 0 [expr {$Zo / $size}] 0]]
}
test tian.one_way {lindex [measure::tian {*}[tian_runs 100.0 1e3 9e3]] 0} 90.0 1e-9
test tian.swapped_runs {
    expr {abs([lindex [measure::tian {*}[lreverse [tian_runs 100.0 1e3 9e3]]] 0] - 90.0) > 1}
} 1

# Phase margin of T = wc/s / (1 + s/wc): unity at 0.786 wc, margin 51.83 degrees

proc integrator_loop {frequencies} {
    set gain {}
    foreach f $frequencies {
        # A0 / (1 + j f/f1) / (1 + j f/fc) with A0 f1 = fc = 1 MHz
        set x [expr {$f / 10.0}]
        set y [expr {$f / 1e6}]
        set dr [expr {1 - $x * $y}]
        set di [expr {$x + $y}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend gain [expr {1e5 * $dr / $d}] [expr {-1e5 * $di / $d}]
    }
    return $gain
}
set loop_f {}
for {set k 0} {$k <= 160} {incr k} {
    lappend loop_f [expr {10 ** ($k / 20.0)}]
}
test margin.integrator {measure::phase_margin $loop_f [integrator_loop $loop_f]} 51.83 0.3
test_error margin.positive_feedback {
    measure::phase_margin $loop_f [lmap value [integrator_loop $loop_f] {expr {-$value}}]
} "*not negative feedback*"
test_error margin.no_gain {
    measure::phase_margin $loop_f [lmap value [integrator_loop $loop_f] {expr {$value * 1e-9}}]
} "*below unity*"

# Noise: 100 nV/sqrt(Hz) from 10 Hz to 100 kHz is 31.62 uV rms

set noise_f [ramp 10 1e5 1000]
test noise.white {measure::rms_noise $noise_f [lmap f $noise_f {expr {1e-7}}] 10 1e5} 3.16212e-5 1e-8
test_error noise.negative {measure::rms_noise {10 100} {1e-7 -1e-7} 10 100} "*below zero*"

# Figures

test_error figure.nan {measure::figure x nan} "*no value*"
