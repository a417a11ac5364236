# Fits rembar_model at the corner from block simulations and compares it with the whole IP
#
# Usage: tclsh scripts/model.tcl run
# Run as the signoff command bench model. The parameters go to $SIGNOFF_DIR/params.txt.

source [file join [file dirname [info script]] ready_point.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fit_temperatures {-40 -20 0 25 50 75 100 125}
    # Comparison points (C, V), off the fit's temperatures and its 0.25 V battery grid.
    # Neighbours differ by at most 30 C and 0.5 V, so that each step settles in one run.
    variable points {{-30 2.2} {-10 2.45} {10 2.7} {40 2.95} {60 3.2} {90 3.45} {115 2.95}}
    variable order 4
    # Levels read on the block benches' falling ramps, the pre-regulator's last two in dropout
    variable core_rails {1.85 1.8 1.75 1.7 1.65}
    variable core_batteries {3.5 3.25 3.0 2.75 2.5 2.25}
    variable rail_batteries {3.5 3.25 3.0 2.75 2.5 2.25 2.0 1.75}
    # Icarus run of the model after the 10 us ramp
    variable model_run_us 1000
}

# Fitting

# Least-squares slope of y against x
proc model::slope {x y} {
    set count [llength $x]
    if {$count != [llength $y] || $count < 2} {
        error "a slope needs two or more points, each with a value"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set top 0.0
    set bottom 0.0
    foreach xi $x yi $y {
        set top [expr {$top + ($xi - $mean_x) * ($yi - $mean_y)}]
        set bottom [expr {$bottom + ($xi - $mean_x) ** 2}]
    }
    if {$bottom == 0} {
        error "the points share one x, so they give no slope"
    }
    return [expr {$top / $bottom}]
}

# Least-squares polynomial, lowest power first, by the normal equations
proc model::polyfit {x y order} {
    set count [llength $x]
    if {$count != [llength $y]} {
        error "a polynomial fit needs one value at each point"
    }
    if {$count <= $order} {
        error "a polynomial of order $order needs more than $order points"
    }
    set size [expr {$order + 1}]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach xi $x {
                set sum [expr {$sum + double($xi) ** ($i + $j)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach xi $x yi $y {
            set sum [expr {$sum + $yi * double($xi) ** $i}]
        }
        lappend row $sum
        lappend rows $row
    }
    return [solve $rows]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc model::solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "the fit's equations are singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            set updated {}
            foreach a [lindex $rows $row] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }
    set found {}
    for {set row 0} {$row < $size} {incr row} {
        lappend found [expr {[lindex $rows $row end] / [lindex $rows $row $row]}]
    }
    return $found
}

proc model::polynomial {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Level in dB of k (1 + j f/z1)/(1 + j f/p1) (1 + j f/z2)/(1 + j f/p2) ... at
# one frequency, with gain the level of k and sections a list of {log10 z, log10 p}
proc model::sections_db {gain sections f} {
    set level $gain
    foreach {log_zero log_pole} $sections {
        set zero [expr {10.0 ** $log_zero}]
        set pole [expr {10.0 ** $log_pole}]
        set level [expr {$level + 10 * log10((1 + ($f / $zero) ** 2) / (1 + ($f / $pole) ** 2))}]
    }
    return $level
}

proc model::sections_error {frequencies levels gain sections} {
    set sum 0.0
    foreach f $frequencies level $levels {
        set sum [expr {$sum + ([sections_db $gain $sections $f] - $level) ** 2}]
    }
    return $sum
}

# Rejection from the battery as a dc term and two zero-pole sections, fitted to
# the magnitude up to the highest frequency given. The dc term takes the sign
# of the real part at the lowest frequency. Each section in turn is placed on
# a grid of half decades, then both are refined a coordinate at a time. Returns
# the dc term, {z1 p1 z2 p2} in Hz and the rms misfit in dB.
proc model::pole_zero {frequencies real imaginary highest} {
    set used {}
    set levels {}
    foreach f $frequencies a $real b $imaginary {
        if {$f > $highest} {
            break
        }
        lappend used $f
        lappend levels [measure::magnitude_db $a $b]
    }
    if {[llength $used] < 5} {
        error "the rejection needs five or more frequencies up to $highest Hz"
    }
    set gain [lindex $levels 0]
    set low [expr {log10([lindex $used 0])}]
    set high [expr {log10([lindex $used end]) + 1}]
    set sections [list $high $high $high $high]
    foreach first {0 2} {
        set best {}
        for {set log_zero $low} {$log_zero <= $high} {set log_zero [expr {$log_zero + 0.5}]} {
            for {set log_pole $low} {$log_pole <= $high} {set log_pole [expr {$log_pole + 0.5}]} {
                set trial [lreplace $sections $first [expr {$first + 1}] $log_zero $log_pole]
                set error [sections_error $used $levels $gain $trial]
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error $trial]
                }
            }
        }
        lassign $best error sections
    }
    for {set step 0.5} {$step >= 0.005} {set step [expr {$step / 2}]} {
        set moved 1
        while {$moved} {
            set moved 0
            for {set index 0} {$index < 4} {incr index} {
                foreach sign {1 -1} {
                    set trial $sections
                    lset trial $index [expr {[lindex $sections $index] + $sign * $step}]
                    set trial_error [sections_error $used $levels $gain $trial]
                    if {$trial_error < $error} {
                        set sections $trial
                        set error $trial_error
                        set moved 1
                    }
                }
            }
        }
    }
    set dc [expr {10.0 ** ($gain / 20)}]
    if {[lindex $real 0] < 0} {
        set dc [expr {-$dc}]
    }
    return [list $dc [lmap value $sections {expr {10.0 ** $value}}] [expr {sqrt($error / [llength $used])}]]
}

# Start-up timings from the whole IP's start-up table, with the battery ramp
# starting at zero. Times are in seconds. The model's sequence starts when the
# battery passes the detector's battery-low level (Vref over battery_ratio).
proc model::timings {table battery_ratio rail_lost} {
    set found [figures::start_up $table 0]
    if {![dict exists $found t_ready_us]} {
        error "ready never rose in the start-up, so it gives no timings"
    }
    lassign [figures::columns $table time vref vreg vbat above arm handover] time vref vreg vbat above arm handover
    set rail [dict get $found vreg_v]
    set final [dict get $found vref_v]
    set ready [dict get $found rise]

    # The soft start is a ramp through its 20% point and the rail-lost level,
    # where the detector may arm, traced back to zero rail.
    if {$rail_lost <= 0.2 * $rail || $rail_lost >= $rail} {
        error "the rail-lost level $rail_lost V does not lie between 20% of the rail and the rail"
    }
    set rail_low [measure::first_cross $time $vreg [expr {0.2 * $rail}] rise]
    set rail_high [measure::first_cross $time $vreg $rail_lost rise]
    set slope [expr {($rail_lost - 0.2 * $rail) / ($rail_high - $rail_low)}]
    set start [expr {max(0.0, $rail_low - 0.2 * $rail / $slope)}]
    set battery_start [expr {$final / $battery_ratio}]
    set battery_time [measure::first_cross $time $vbat $battery_start rise]
    set bias_delay [expr {max(0.0, $start - $battery_time)}]

    set vref_low [measure::first_cross $time $vref [expr {0.1 * $final}] rise]
    set vref_high [measure::first_cross $time $vref [expr {0.9 * $final}] rise]
    set vref_tau [expr {($vref_high - $vref_low) / log(9.0)}]

    set handover_time [measure::first_cross $time $handover [expr {0.5 * $rail}] rise]
    set armed [measure::crossings $time $arm [expr {0.5 * $rail}] rise]
    set armed [lmap when $armed {expr {$when <= $handover_time ? $when : [continue]}}]
    if {![llength $armed]} {
        error "the detector never armed before the hand-over"
    }
    set arm_time [lindex $armed end]
    if {$ready < $handover_time} {
        error "ready rose before the hand-over"
    }
    set rises [measure::crossings $time $above [expr {0.5 * $rail}] rise]
    set rises [lmap when $rises {expr {$when <= $handover_time ? $when : [continue]}}]
    if {![llength $rises]} {
        error "Vref never read above the detector's threshold before the hand-over"
    }
    # The comparator and the arming gate switch together when the threshold
    # is what arms the detector, and the two edges can be read in either order.
    set above_time [expr {min([lindex $rises end], $arm_time)}]
    # Vref can overshoot its final value as it passes the threshold, so the
    # threshold is held under 95% of it.
    set threshold [expr {min([measure::at $time $vref $above_time], 0.95 * $final)}]
    # The model's core starts on a rail level chosen so that its Vref, rising
    # with vref_tau, passes the threshold when the transistors' did.
    set core_time [expr {$above_time - $vref_tau * log($final / ($final - $threshold))}]
    set core_rail_min [expr {min(0.99 * $rail, max(0.0, $slope * ($core_time - $battery_time - $bias_delay)))}]
    dict create \
        battery_start $battery_start \
        bias_delay $bias_delay \
        soft_slope $slope \
        core_rail_min $core_rail_min \
        vref_tau $vref_tau \
        detector_threshold $threshold \
        detector_delay [expr {$handover_time - $arm_time}] \
        ready_delay [expr {$ready - $handover_time}] \
        t_ready_us [dict get $found t_ready_us] \
        vref $final \
        vreg $rail
}

# First-order time constant of a decay from the value at from towards the
# value at the end of the waveform
proc model::decay_tau {time values from} {
    set start [measure::at $time $values $from]
    set end [lindex $values end]
    if {abs($start - $end) <= 0} {
        error "the waveform does not decay after $from"
    }
    set level [expr {$end + ($start - $end) / exp(1)}]
    set direction [expr {$start > $end ? "fall" : "rise"}]
    return [expr {[measure::first_cross $time $values $level $direction $from] - $from}]
}

# Decks

# Lines of "NAME = VALUE" printed by ngspice's echo
proc model::echoed {text name} {
    if {![regexp -line "^[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        error "ngspice printed no $name"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "ngspice printed $name = $value"
    }
    return $value
}

# Nodesets of a block bench from the whole IP's ready state: each pair maps a
# prefix of the IP's node names onto the bench's
proc model::nodesets {state prefixes} {
    set lines {}
    dict for {node value} $state {
        foreach {from to} $prefixes {
            if {$node eq $from || ([string index $from end] eq "." && [string first $from $node] == 0)} {
                lappend lines ".nodeset v($to[string range $node [string length $from] end])=$value"
                break
            }
        }
    }
    return $lines
}

proc model::block_deck {name} {
    variable root
    return [ready::split_deck [ready::flatten [file join $root benches model $name.sp]]]
}

proc model::state_voltage {state node} {
    if {![dict exists $state $node]} {
        error "the ready state has no node $node"
    }
    return [dict get $state $node]
}

proc model::environment {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || ![string is double -strict $env(SIGNOFF_$name)]} {
        error "SIGNOFF_$name does not give the corner's value"
    }
    return $env(SIGNOFF_$name)
}

# The whole IP from the 10 us battery ramp into the ready state
proc model::whole_start {folder common corner} {
    set start_up $ready::start_up
    ready::write [file join $folder start.sp] [list "* model: whole IP from the battery ramp" {*}$common {*}$corner \
        .control "set wr_singlescale" "set wr_vecnames" \
        "save v(vref) v(ready) v(xdut.vreg) v(vbat) v(xdut.xopen.xready.above) v(xdut.xopen.xready.arm) v(xdut.xopen.handover) i(vbat_source)" \
        $start_up \
        "let vreg = v(xdut.vreg)" "let above = v(xdut.xopen.xready.above)" "let arm = v(xdut.xopen.xready.arm)" \
        "let handover = v(xdut.xopen.handover)" "let ibattery = -i(vbat_source)" \
        "wrdata start.dat vref ready vreg vbat above arm handover ibattery" "wrnodev state.ic" .endc .end]
    ready::simulate $folder start
    set state [ready::node_voltages [file join $folder state.ic]]
    if {[state_voltage $state ready] < $figures::ready_level} {
        error "ready is low at the end of the start-up"
    }
    return [list $state [measure::read_table [file join $folder start.dat]]]
}

# The core alone on its master bias at the whole IP's rail
proc model::core_fit {folder netlist header state rail battery} {
    variable fit_temperatures
    lassign [block_deck core] circuit control
    set nodesets [nodesets $state {xdut.xopen.xcore. xcore. xdut.xopen.xbias. xbias. vref vref xdut.vreg vreg xdut.xopen.ib_core ib_core xdut.xopen.kick kick}]
    ready::write [file join $folder core.sp] [list "* model: core alone" ".include \"$netlist\"" {*}$circuit {*}$nodesets \
        ".include \"$header\"" ".param rail=$rail battery=$battery" \
        .control "set temperatures = ( $fit_temperatures )" "set corner_temperature = [ready::corner_temperature]" {*}$control .endc .end]
    set text [ready::simulate $folder core]
    set vrefs {}
    foreach degrees $fit_temperatures {
        lappend vrefs [echoed $text "vref_temperature $degrees"]
    }
    set x [lmap degrees $fit_temperatures {expr {($degrees - 27.0) / 100.0}}]
    set found [dict create temperatures $fit_temperatures vrefs $vrefs x $x rail_current [echoed $text rail_current]]
    set table [measure::read_table [file join $folder core_load.dat]]
    dict set found load [slope [sweep_axis $table] [measure::column $table v(vref)]]
    variable core_rails
    variable core_batteries
    set table [measure::read_table [file join $folder core_ramps.dat]]
    dict set found rail [slope $core_rails [on_ramp $table v(vreg) v(vref) $core_rails]]
    dict set found battery [slope $core_batteries [on_ramp $table v(vbat) v(vref) $core_batteries]]
    return $found
}

# A column read where a swept column falls through each level, after its top
proc model::on_ramp {table swept name levels} {
    lassign [figures::columns $table time $swept $name] time sweep values
    set top [lindex $time [lsearch -exact $sweep [tcl::mathfunc::max {*}$sweep]]]
    return [lmap level $levels {measure::at $time $values [measure::first_cross $time $sweep $level fall $top]}]
}

# The sweep's axis is the first column, whatever ngspice named it
proc model::sweep_axis {table} {
    return [dict get $table [lindex [dict keys $table] 0]]
}

# The pre-regulator alone after the hand-over, on an ideal Vref
proc model::prereg_fit {folder netlist header state vref rail load battery} {
    lassign [block_deck prereg] circuit control
    set nodesets [nodesets $state {xdut.xopen.xpre. xpre. xdut.xopen.xbias. xbias. xdut.vreg vreg xdut.xopen.pass_gate pass_gate xdut.xopen.drive_bound drive_bound}]
    ready::write [file join $folder prereg.sp] [list "* model: pre-regulator alone" ".include \"$netlist\"" {*}$circuit {*}$nodesets \
        ".include \"$header\"" ".param battery=$battery vref_level=$vref rail_load=[expr {$rail / $load}]" .control {*}$control .endc .end]
    ready::simulate $folder prereg
    variable rail_batteries
    return [rail_fit $rail_batteries [on_ramp [measure::read_table [file join $folder prereg.dat]] v(vbat) v(vreg) $rail_batteries]]
}

# Line slope over the battery range, the rail at a battery, and the dropout
# where the rail sits 20 mV or more under its line
proc model::rail_fit {batteries rails} {
    foreach battery $batteries rail $rails {
        if {$rail < 0 || $rail > $battery} {
            error "the rail sits at $rail V on a $battery V battery, a false operating point"
        }
    }
    set regulated_x {}
    set regulated_y {}
    foreach battery $batteries rail $rails {
        if {$battery >= 2.1 - 1e-9} {
            lappend regulated_x $battery
            lappend regulated_y $rail
        }
    }
    if {[tcl::mathfunc::max {*}$regulated_y] < 1.0} {
        error "the rail stays under 1 V, so the pre-regulator did not start"
    }
    set line [slope $regulated_x $regulated_y]
    set mean_x [expr {[tcl::mathop::+ {*}$regulated_x] / double([llength $regulated_x])}]
    set mean_y [expr {[tcl::mathop::+ {*}$regulated_y] / double([llength $regulated_y])}]
    set dropouts {}
    foreach battery $batteries rail $rails {
        if {$rail < $mean_y + $line * ($battery - $mean_x) - 0.02} {
            lappend dropouts [expr {$battery - $rail}]
        }
    }
    if {![llength $dropouts]} {
        error "the sweep never takes the pre-regulator into dropout"
    }
    return [dict create line $line mean_battery $mean_x mean_rail $mean_y dropout [tcl::mathfunc::min {*}$dropouts]]
}

# The ready state: rejection from the battery, then pd raised at 1 us
proc model::ready_fit {folder common corner state dvdd} {
    set nodesets {}
    dict for {node value} $state {
        lappend nodesets ".nodeset v($node)=$value"
    }
    lappend nodesets ".option rshunt=1e12"
    set lines {}
    foreach line $common {
        if {[regexp {^vpd_source\s} $line]} {
            set line "vpd_source pd_drive 0 pwl(0 0 1u 0 1.1u $dvdd)"
        }
        lappend lines $line
    }
    ready::write [file join $folder ready.sp] [list "* model: ready state" {*}$lines {*}$nodesets {*}$corner \
        .control "set wr_singlescale" "set wr_vecnames" "save v(vref) v(ready) v(vbat) v(xdut.vreg) i(vbat_source)" \
        op "let ready_level = v(ready)" {echo "ready_level = $&ready_level"} \
        "alter @vbat_source\[acmag\] = 1" "ac dec 10 1 100meg" "wrdata ready_ac.dat v(vref) v(vbat)" \
        "alter @vbat_source\[acmag\] = 0" \
        "tran 0.1u 41u 0 0.1u" "let vreg = v(xdut.vreg)" "let ibattery = -i(vbat_source)" \
        "wrdata ready_pd.dat vref vreg ibattery" .endc .end]
    set text [ready::simulate $folder ready]
    if {[echoed $text ready_level] < $figures::ready_level} {
        error "the operating point has ready low, so it is not the ready state"
    }
    set ac [measure::read_table [file join $folder ready_ac.dat]]
    set frequency [measure::column $ac frequency]
    set real {}
    set imaginary {}
    foreach a [measure::column $ac v(vref)] b [measure::column $ac v(vref):im] c [measure::column $ac v(vbat)] d [measure::column $ac v(vbat):im] {
        set size [expr {$c * $c + $d * $d}]
        lappend real [expr {($a * $c + $b * $d) / $size}]
        lappend imaginary [expr {($b * $c - $a * $d) / $size}]
    }
    # Fitted up to the peak of the rejection near 300 kHz, above which the
    # sections stay flat where the IP's rejection falls again
    lassign [pole_zero $frequency $real $imaginary 3e5] dc sections misfit
    lassign $sections zero1 pole1 zero2 pole2
    set pd [measure::read_table [file join $folder ready_pd.dat]]
    lassign [figures::columns $pd time vref vreg ibattery] time vref vreg ibattery
    dict create line_dc $dc psrr_zero1_hz $zero1 psrr_pole1_hz $pole1 psrr_zero2_hz $zero2 psrr_pole2_hz $pole2 psrr_misfit_db $misfit \
        rail_decay_tau [decay_tau $time $vreg 1.1e-6] vref_decay_tau [decay_tau $time $vref 1.1e-6] \
        current_off [lindex $ibattery end]
}

# Steps from the ready state to each comparison point, as the tc bench steps in
# temperature, with the battery moved as well. Returns {degrees battery vref}.
proc model::whole_points {folder common corner control state} {
    variable points
    set start [ready::corner_temperature]
    set hot {}
    set cold {}
    foreach point [lsort -real -index 0 $points] {
        if {[lindex $point 0] > $start} {
            lappend hot $point
        } else {
            set cold [linsert $cold 0 $point]
        }
    }
    set found {}
    foreach chain [list $hot $cold] {
        set voltages $state
        foreach point $chain {
            lassign $point degrees battery
            set name [format "point_%+g_%g" $degrees $battery]
            lassign [ready::step $folder $name "model: ready state at $degrees C and $battery V" \
                $common $corner $control $voltages $degrees [list ".param vdd=$battery"]] settled voltages
            lassign $settled vref ready start_hv
            if {$ready < $figures::ready_level || $start_hv > 0.5} {
                error "$name left the ready state (ready $ready V, start_hv $start_hv V)"
            }
            lappend found [list $degrees $battery $vref]
        }
    }
    return $found
}

# Parameters

# Detector levels from the ready state: the battery tap's share of the battery,
# and the rail at which the rail-lost tap meets the lowered threshold (ib_ready)
proc model::battery_ratio {state} {
    return [expr {[state_voltage $state xdut.xopen.xready.battery_tap] / [state_voltage $state vbat]}]
}

proc model::rail_lost {state} {
    return [expr {[state_voltage $state xdut.xopen.ib_ready] * [state_voltage $state xdut.vreg] / [state_voltage $state xdut.xopen.xready.rail_lost]}]
}

proc model::parameters {start core prereg ready state vdd} {
    variable order
    set coefficients [polyfit [dict get $core x] [dict get $core vrefs] $order]
    set rail [dict get $start vreg]
    set vref [dict get $start vref]
    set x [expr {([ready::corner_temperature] - 27.0) / 100.0}]
    # The whole IP's own Vref at its corner sets the core's offset from its
    # block bench, which has neither the detector's nor the pre-regulator's
    # currents on its nets.
    set offset [expr {$vref - [polynomial $coefficients $x]}]
    set rail_at_corner [expr {[dict get $prereg mean_rail] + [dict get $prereg line] * ($vdd - [dict get $prereg mean_battery])}]
    set parameters {}
    foreach index {0 1 2 3 4} {
        dict set parameters vref_c$index [expr {$index < [llength $coefficients] ? [lindex $coefficients $index] : 0.0}]
    }
    dict set parameters vref_offset $offset
    dict set parameters vref_rail [dict get $core rail]
    dict set parameters vref_battery [dict get $core battery]
    dict set parameters vref_load [expr {-[dict get $core load]}]
    dict set parameters rail_reference $rail
    dict set parameters battery_reference $vdd
    dict set parameters rail_ratio [expr {$rail_at_corner / $vref}]
    dict set parameters rail_line [dict get $prereg line]
    dict set parameters rail_dropout [dict get $prereg dropout]
    foreach name {battery_start bias_delay soft_slope core_rail_min vref_tau detector_threshold detector_delay ready_delay} {
        dict set parameters $name [dict get $start $name]
    }
    set vreg [state_voltage $state xdut.vreg]
    dict set parameters battery_ratio [battery_ratio $state]
    dict set parameters rail_good_ratio [expr {$vreg / [state_voltage $state xdut.xopen.xready.rail_good]}]
    dict set parameters rail_lost [rail_lost $state]
    dict set parameters current_off [dict get $ready current_off]
    dict set parameters current_start [dict get $start current_start]
    dict set parameters current_ready [dict get $start current_ready]
    foreach name {line_dc psrr_zero1_hz psrr_pole1_hz psrr_zero2_hz psrr_pole2_hz rail_decay_tau vref_decay_tau} {
        dict set parameters $name [dict get $ready $name]
    }
    dict set parameters dvdd_present $figures::ready_level
    return $parameters
}

proc model::write_parameters {path parameters first_line} {
    set handle [open $path w]
    puts $handle "# $first_line"
    dict for {name value} $parameters {
        puts $handle [format "%-20s %.9g" $name $value]
    }
    close $handle
}

# Icarus

proc model::compile {folder} {
    variable root
    set program [file join $folder model.vvp]
    exec iverilog -g2012 -o $program [file join $root model rembar_model.sv] [file join $root model rembar_model_ramp.sv] 2>@1
    return $program
}

# The model from the 10 us battery ramp at one temperature and battery; a dict
# of what its bench prints
proc model::icarus {program parameters degrees battery dvdd} {
    variable model_run_us
    set output [exec vvp -n $program +rembar_params=$parameters +rembar_temp=$degrees +battery=$battery +dvdd=$dvdd +run_us=$model_run_us 2>@1]
    set found {}
    foreach name {vref vreg supply_current ready_us} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "the model printed no $name: $output"
        }
        dict set found $name $value
    }
    if {![string is double -strict [dict get $found vref]]} {
        error "the model's vref is [dict get $found vref]"
    }
    return $found
}

# Bench

proc model::run {folder header netlist} {
    variable root
    set vdd [environment VDD]
    set dvdd [environment DVDD]
    lassign [ready::split_deck [ready::flatten [file join $root benches tc.sp]]] circuit control
    set common [list ".include \"$netlist\"" {*}$circuit]
    set corner [list ".include \"$header\""]

    lassign [whole_start $folder $common $corner] state table
    # A late ready leaves the rail still rising at the end of the start-up, and
    # an operating point from there failed to converge, so the ready state
    # first settles for one step of the tc bench with the supplies held.
    lassign [ready::step $folder settle "model: ready state at the corner" $common $corner $control $state [ready::corner_temperature]] settled state
    if {[lindex $settled 1] < $figures::ready_level} {
        error "ready fell while the ready state settled"
    }
    set start [timings $table [battery_ratio $state] [rail_lost $state]]
    dict set start vref [lindex $settled 0]
    lassign [figures::columns $table time ibattery] time ibattery
    set end [lindex $time end]
    dict set start current_ready [measure::average $time $ibattery [expr {$end - $figures::window}] $end]
    set rail_up [measure::first_cross $time [measure::column $table vreg] [expr {0.9 * [dict get $start vreg]}] rise]
    dict set start current_start [measure::average $time $ibattery $rail_up [expr {$rail_up + 10e-6}]]

    set core [core_fit $folder $netlist $header $state [dict get $start vreg] $vdd]
    set prereg [prereg_fit $folder $netlist $header $state [dict get $start vref] [dict get $start vreg] [dict get $core rail_current] $vdd]
    set ready [ready_fit $folder $common $corner $state $dvdd]
    set parameters [parameters $start $core $prereg $ready $state $vdd]
    set path [file join $folder params.txt]
    set name [environment_name]
    write_parameters $path $parameters "Generated by signoff sim signoff/rembar.toml model --corner $name, copied by make model-params"

    set whole [whole_points $folder $common $corner $control $state]
    set program [compile $folder]
    set worst 0.0
    foreach point $whole {
        lassign $point degrees battery vref
        set modelled [dict get [icarus $program $path $degrees $battery $dvdd] vref]
        set difference [expr {abs($modelled - $vref)}]
        puts stderr [format "model: %g C %g V: transistors %.6f V, model %.6f V" $degrees $battery $vref $modelled]
        set worst [expr {max($worst, $difference)}]
    }
    measure::figure error_mv [expr {1e3 * $worst}]

    set typical [icarus $program $path 27 3.3 $dvdd]
    measure::figure model_vref_v [dict get $typical vref]
    measure::figure model_idd_ua [expr {1e6 * [dict get $typical supply_current]}]
    set own [icarus $program $path [ready::corner_temperature] $vdd $dvdd]
    if {[dict get $own ready_us] eq "none"} {
        puts stderr "the model's ready never rose at the corner, so it gives no ready time"
    } else {
        measure::figure model_t_ready_us [dict get $own ready_us]
    }
    measure::figure t_ready_us [dict get $start t_ready_us]
    measure::figure psrr_misfit_db [dict get $ready psrr_misfit_db]
}

proc model::environment_name {} {
    global env
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    return $env(SIGNOFF_CORNER)
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ready::command_main model run [list apply {{bench folder header netlist} {model::run $folder $header $netlist}}]
}
