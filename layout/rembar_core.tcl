# Layout of rembar_core, drawn with the kit's Magic device generators

# Device counts and sizes, as in cells/rembar_core.spice
set n_r1          103
set n_r2          103
set n_r3          10
set n_res_dummy   2
set res_w         1.41
set res_l         7.25

set n_pair        12
set pair_w        10
set pair_l        15
set n_mirror      6
set mirror_w      8
set mirror_l      12
set n_out         8
set out_w         8
set out_l         2
set n_pullup      44
set n_tail        4
set pmos_w        8
set pmos_l        2
set bias_w        4
set bias_l        8

set cc_size       22.2
set cd_size       38.6

set schematic     cells/rembar_core.spice
set outdir        build/layout
set topcell       rembar_core

# Check the counts against the schematic
proc schematic_group {file prefix} {
    set count 0
    set sizes {}
    set chan [open $file]
    while {[gets $chan line] >= 0} {
        if {[regexp "^${prefix}_\[0-9\]+ " $line]} {
            incr count
            regexp {w=([0-9.]+)} $line -> w
            regexp {l=([0-9.]+)} $line -> l
            lappend sizes "$w/$l"
        }
    }
    close $chan
    return [list $count [lsort -unique $sizes]]
}

set expected [list \
    xr1 $n_r1 $res_w/$res_l      xr2 $n_r2 $res_w/$res_l     xr3 $n_r3 $res_w/$res_l \
    xm1 $n_pair $pair_w/$pair_l  xm2 $n_pair $pair_w/$pair_l \
    xm3 $n_mirror $mirror_w/$mirror_l  xm4 $n_mirror $mirror_w/$mirror_l \
    xm5 $n_out $out_w/$out_l \
    xmp1 $n_tail $pmos_w/$pmos_l xmp2 $n_pullup $pmos_w/$pmos_l]
set mismatch 0
foreach {prefix count size} $expected {
    lassign [schematic_group $schematic $prefix] found sizes
    if {$found != $count || $sizes ne [list $size]} {
        puts stderr "layout: $prefix has $found devices of $sizes in $schematic, the script draws $count of $size"
        set mismatch 1
    }
}
if {$mismatch} {quit -noprompt}
if {$n_r1 != $n_r2 || $n_pair % 2 || $n_pullup % 2} {
    puts stderr "layout: R1 and R2 must be equal, and the pair and pull-up counts even"
    quit -noprompt
}

# Grid, shapes and vias
proc snap5 {v} {expr {round($v * 200.0) / 200.0}}

set shapes {}
set vias {}

proc shape {layer net x1 y1 x2 y2} {
    global shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set r [list [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]]
    lappend shapes [list $layer $net {*}$r]
    box values [lindex $r 0]um [lindex $r 1]um [lindex $r 2]um [lindex $r 3]um
    paint $layer
}

proc hwire {layer net x1 x2 y width} {
    set h [expr {$width / 2.0}]
    shape $layer $net $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer net x y1 y2 width} {
    set h [expr {$width / 2.0}]
    shape $layer $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pad {layer net x y size} {
    set h [expr {$size / 2.0}]
    shape $layer $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias are painted last, so that no later metal replaces them
proc via {type net x y {size 0}} {
    global vias
    switch $type {
        via1 {set cut 0.26; set low m1; set high m2; set lowpad 0.36; set highpad 0.46}
        via2 {set cut 0.28; set low m2; set high m3; set lowpad 0.46; set highpad 0.36}
        via3 {set cut 0.32; set low m3; set high m4; set lowpad 0.5;  set highpad 0.5}
    }
    if {$size > $cut} {
        set lowpad [expr {$size + $lowpad - $cut}]
        set highpad [expr {$size + $highpad - $cut}]
        set cut $size
    }
    pad $low $net $x $y $lowpad
    pad $high $net $x $y $highpad
    lappend vias [list $type [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
                      [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]]
}

proc paint_vias {} {
    global vias
    foreach type {via1 via2 via3} {
        foreach v $vias {
            lassign $v t x1 y1 x2 y2
            if {$t ne $type} continue
            box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
            paint $t
        }
    }
}

# Two shapes of different nets on one layer must keep the layer's spacing
proc check_shorts {} {
    global shapes
    array set space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
    set errors 0
    foreach layer {m1 m2 m3 m4} {
        set list {}
        foreach s $shapes {
            if {[lindex $s 0] eq $layer} {lappend list [lrange $s 1 end]}
        }
        set list [lsort -real -index 1 $list]
        set n [llength $list]
        set gap $space($layer)
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] nb bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $gap} break
                if {$na eq $nb} continue
                if {$bx2 + $gap <= $ax1 || $by1 >= $ay2 + $gap || $by2 + $gap <= $ay1} continue
                puts stderr "layout: $layer $na ($ax1 $ay1 $ax2 $ay2) too close to $nb ($bx1 $by1 $bx2 $by2)"
                incr errors
            }
        }
    }
    return $errors
}

# Device cells from the generators, one cell for each set of parameters
array set made {}
proc device {gen args} {
    global made topcell
    set key [list $gen {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gen {*}$args]
        load $topcell
    }
    return $made($key)
}

proc place {cell x y} {
    global topcell
    load $topcell
    set inst [getcell $cell child 0 0 parent [snap5 $x]um [snap5 $y]um]
    return $inst
}

# Channels above each row carry one m2 bus a net. Trunks on m3 join each net's buses,
# one set at the left edge for the left stack of rows and one set between the stacks for
# the right stack, and the first channel, which runs the whole width, joins the two sets.
set bus_pitch 1.2
set bus_width 0.5
set net_order {vss vreg ib_core pbias vref_drive stage1 fold tail kick ea e2 vref}
set trunk_pitch 1.5
array set stack_of {C2 left C3 left C4 left C5 right}
array set trunk_base {}
array set trunk_list {}

array set chan_terms {}
array set chan_ends {}
set channels {}

proc term {chan net x y} {
    global chan_terms
    lappend chan_terms($chan) [list $net $x $y]
}

# A bus that must reach x, or with no x one that only joins the trunks
proc bus_end {chan net {x {}}} {
    global chan_ends
    lappend chan_ends($chan) [list $net $x]
}

proc ordered {nets} {
    global net_order
    set nets [lsort -unique $nets]
    set list {}
    foreach n $net_order {if {$n in $nets} {lappend list $n}}
    foreach n $nets {if {$n ni $list} {lappend list $n}}
    return $list
}

proc chan_nets {chan} {
    global chan_terms chan_ends
    set nets {}
    if {[info exists chan_terms($chan)]} {foreach t $chan_terms($chan) {lappend nets [lindex $t 0]}}
    if {[info exists chan_ends($chan)]} {foreach t $chan_ends($chan) {lappend nets [lindex $t 0]}}
    return [ordered $nets]
}

# Fixes the channel's buses from its base and returns its top
array set bus_y {}
proc open_channel {chan base} {
    global bus_y bus_pitch channels
    set i 0
    foreach net [chan_nets $chan] {
        set bus_y($chan,$net) [expr {$base + 0.8 + $i * $bus_pitch}]
        incr i
    }
    lappend channels $chan
    return [expr {$base + 0.8 + $i * $bus_pitch + 0.4}]
}

# Reserves a trunk set at x for the nets of a stack's rows and returns its right edge
proc trunks {stack x nets} {
    global trunk_base trunk_list trunk_pitch
    set trunk_base($stack) $x
    set trunk_list($stack) [ordered $nets]
    return [expr {$x + [llength $trunk_list($stack)] * $trunk_pitch}]
}

proc trunk_x {stack net} {
    global trunk_base trunk_list trunk_pitch
    return [expr {$trunk_base($stack) + [lsearch $trunk_list($stack) $net] * $trunk_pitch}]
}

proc draw_channels {} {
    global channels chan_terms chan_ends bus_y bus_width trunk_list stack_of
    array set trunk_span {}
    array set first_bus {}
    foreach chan $channels {
        if {[info exists stack_of($chan)]} {set stacks [list $stack_of($chan)]} else {set stacks {left right}}
        foreach net [chan_nets $chan] {
            set y $bus_y($chan,$net)
            set xs {}
            if {[info exists chan_terms($chan)]} {
                foreach t $chan_terms($chan) {
                    lassign $t n x ty
                    if {$n ne $net} continue
                    lappend xs $x
                    vwire m3 $net $x $ty $y 0.3
                    via via2 $net $x $ty
                    via via2 $net $x $y
                }
            }
            if {[info exists chan_ends($chan)]} {
                foreach t $chan_ends($chan) {
                    lassign $t n x
                    if {$n eq $net && $x ne ""} {lappend xs $x}
                }
            }
            foreach stack $stacks {
                if {$net ni $trunk_list($stack)} continue
                set x [trunk_x $stack $net]
                lappend xs $x
                via via2 $net $x $y
                lappend trunk_span($stack,$net) $y
            }
            set xs [lsort -real $xs]
            hwire m2 $net [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $y $bus_width
            if {![info exists first_bus($net)]} {set first_bus($net) [list [lindex $xs 0] $y]}
        }
    }
    foreach key [array names trunk_span] {
        lassign [split $key ,] stack net
        set ys [lsort -real $trunk_span($key)]
        vwire m3 $net [trunk_x $stack $net] [expr {[lindex $ys 0] - 1.0}] [expr {[lindex $ys end] + 1.0}] 0.6
    }
    return [array get first_bus]
}

# MOS devices: contact k of a cell sits at (k - nf/2) pitches from its centre,
# even contacts are the drain, odd ones the source, and the gates are contacted on top
proc mos_geometry {gen w l nf} {
    set pitch [expr {$l + 0.29}]
    set core [expr {($nf - 1) * $pitch + $l + 0.58}]
    if {[string match *pfet* $gen]} {
        set goff 0.32; set margin 0.265; set ring_y 0.83
    } else {
        set goff 0.275; set margin 0.21; set ring_y 0.785
    }
    set ring [expr {$core / 2.0 + 0.425}]
    return [dict create pitch $pitch core $core goff $goff ring $ring \
                half_w [expr {$ring + $margin}] \
                half_h [expr {$w / 2.0 + $ring_y + $margin}]]
}

# Draws one MOS cell at (x, y) and sends its drain, gate and source to the channel above.
# The body is always the source net here, so the source bar runs on to the guard ring.
proc mos {chan gen w l nf x y d g s} {
    set geo [mos_geometry $gen $w $l $nf]
    dict with geo {}
    set cell [device $gen w $w l $l nf $nf viagl 100 viagr 100]
    place $cell $x $y

    set yd [expr {$y + $w / 4.0}]
    set ys [expr {$y - $w / 4.0}]
    set yg [expr {$y + $w / 2.0 + $goff}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]

    set dx {}
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            lappend dx $xk
            via via1 $d $xk $yd
        } else {
            lappend sx $xk
            via via1 $s $xk $ys
        }
    }
    # Cells of one or two fingers get a riser on each drain, so that no drain bar crosses the gates
    if {$nf <= 2} {
        foreach xk $dx {
            pad m2 $d $xk $yd 0.46
            term $chan $d $xk $yd
        }
    } else {
        hwire m2 $d [expr {[lindex $dx 0] - 0.23}] [expr {[lindex $dx end] + 0.23}] $yd 0.46
        term $chan $d [lindex $dx 0] $yd
    }
    hwire m2 $s [expr {$x - $ring - 0.3}] [expr {$x + $ring + 0.3}] $ys 0.46
    via via1 $s [expr {$x - $ring}] $ys
    via via1 $s [expr {$x + $ring}] $ys

    set half_gate [expr {($l - 0.04) / 2.0}]
    set xg [expr {$x0 + $pitch / 2.0}]
    hwire m1 $g [expr {$xg - $half_gate}] [expr {$xg + ($nf - 1) * $pitch + $half_gate}] $yg 0.23
    via via1 $g $xg $yg

    term $chan $g $xg $yg
    term $chan $s [lindex $sx 0] $ys
    return [list [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]]
}

# A row of MOS cells from left to right; each entry is {gen w l nf d g s gap_before}
proc mos_row {chan x y entries} {
    set right $x
    set first 1
    foreach e $entries {
        lassign $e gen w l nf d g s gap
        set geo [mos_geometry $gen $w $l $nf]
        if {!$first} {set right [expr {$right + $gap}]}
        set first 0
        set cx [expr {$right + [dict get $geo half_w]}]
        mos $chan $gen $w $l $nf $cx $y $d $g $s
        set right [expr {$cx + [dict get $geo half_w]}]
    }
    return $right
}

proc half_height {gen w l} {
    return [dict get [mos_geometry $gen $w $l 1] half_h]
}

# Start the layout
cellname create $topcell
load $topcell
tech unlock *
snap internal

# Rows of the two stacks
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set pair sky130_fd_pr__pfet_01v8_lvt

# Mirror load interdigitated ABBA, then the output stage
set mirror_row {}
for {set i 0} {$i < 2 * $n_mirror} {incr i} {
    if {(($i + 1) / 2) % 2 == 0} {
        lappend mirror_row [list $nmos $mirror_w $mirror_l 1 fold fold vss 0.5]
    } else {
        lappend mirror_row [list $nmos $mirror_w $mirror_l 1 stage1 fold vss 0.5]
    }
}
lappend mirror_row [list $nmos $out_w $out_l $n_out vref_drive stage1 vss 3.0]

# Input pair: two rows of two-finger cells in a checkerboard, so both sides share one centroid
set pair_rows {}
for {set flip 0} {$flip < 2} {incr flip} {
    set row {}
    for {set i 0} {$i < $n_pair / 2} {incr i} {
        if {($i + $flip) % 2 == 0} {
            lappend row [list $pair $pair_w $pair_l 2 fold kick tail 0.0]
        } else {
            lappend row [list $pair $pair_w $pair_l 2 stage1 ea tail 0.0]
        }
    }
    lappend pair_rows $row
}

# Pull-up halves around the reference and the tail, then the nmos bias
set half_up [expr {$n_pullup / 2}]
set pmos_row [list \
    [list $pmos $pmos_w $pmos_l $half_up vref_drive pbias vreg 0.0] \
    [list $pmos $pmos_w $pmos_l 1 pbias pbias vreg 0.0] \
    [list $pmos $pmos_w $pmos_l $n_tail tail pbias vreg 0.0] \
    [list $pmos $pmos_w $pmos_l $half_up vref_drive pbias vreg 0.0] \
    [list $nmos $bias_w $bias_l 1 ib_core ib_core vss 3.0] \
    [list $nmos $bias_w $bias_l 1 pbias ib_core vss 0.5] \
    [list $nmos $bias_w $bias_l 1 ib_core ib_core vss 0.5]]

proc row_nets {rows} {
    set nets {}
    foreach row $rows {foreach e $row {lappend nets {*}[lrange $e 4 6]}}
    return $nets
}

# The left trunks come first, then the rows and the resistor row
set main_x0 [expr {[trunks left 2.0 [row_nets [concat [list $mirror_row] $pair_rows]]] + 3.0}]

# Resistor row: dummies, R1 and R2 interleaved, R3 in the middle, mirrored about it
set half [expr {($n_r1 + 1) / 2}]
set left {}
for {set i 0} {$i < $n_res_dummy} {incr i} {lappend left D}
for {set i 0} {$i < $half} {incr i} {lappend left R1 R2}
set right_half [expr {$n_r1 - $half}]
set right {}
for {set i 0} {$i < $right_half} {incr i} {lappend right R2 R1}
for {set i 0} {$i < $n_res_dummy} {incr i} {lappend right D}
set order [concat $left [lrepeat $n_r3 R3] $right]
set n_units [llength $order]

set res_pitch 1.89
set res_x [expr {$main_x0 + ($n_units * $res_pitch + 1.1) / 2.0}]
set res_y [expr {$res_l / 2.0 + 4.0}]
set res_cell [device sky130_fd_pr__res_xhigh_po_1p41 w $res_w l $res_l nx $n_units viagt 100 viagb 100]
place $res_cell $res_x $res_y

proc unit_x {k} {
    global res_x res_pitch n_units
    return [expr {$res_x + ($k - ($n_units - 1) / 2.0) * $res_pitch}]
}

# Three m2 tracks cross each end pad: R1 on the inner one, R2 in the middle, R3 outside
array set track {R1 0.2 R2 1.0 R3 1.8}
proc track_y {string side} {
    global track res_y res_l
    set off [expr {$res_l / 2.0 + $track($string)}]
    if {$side eq "top"} {return [expr {$res_y + $off}]}
    return [expr {$res_y - $off}]
}
proc other {side} {expr {$side eq "top" ? "bottom" : "top"}}

# Dummies are tied to the guard ring at both ends
set pad_half 0.655
for {set k 0} {$k < $n_units} {incr k} {
    if {[lindex $order $k] ne "D"} continue
    set x [unit_x $k]
    shape m1 vss [expr {$x - $pad_half}] [expr {$res_y + $res_l / 2.0 + 1.9}] \
                 [expr {$x + $pad_half}] [expr {$res_y + $res_l / 2.0 + 2.7}]
    shape m1 vss [expr {$x - $pad_half}] [expr {$res_y - $res_l / 2.0 - 2.7}] \
                 [expr {$x + $pad_half}] [expr {$res_y - $res_l / 2.0 - 1.9}]
}

# A string: units in order, first entered at side, chained alternately at the two ends
proc units_of {string} {
    global order
    set list {}
    for {set k 0} {$k < [llength $order]} {incr k} {
        if {[lindex $order $k] eq $string} {lappend list $k}
    }
    return $list
}

proc chain {string units side} {
    for {set j 0} {$j < [llength $units] - 1} {incr j} {
        set side [other $side]
        set y [track_y $string $side]
        set xa [unit_x [lindex $units $j]]
        set xb [unit_x [lindex $units [expr {$j + 1}]]]
        via via1 $string.$j [expr {$xa - 0.3}] $y
        via via1 $string.$j [expr {$xb - 0.3}] $y
        hwire m2 $string.$j [expr {$xa - 0.3}] [expr {$xb - 0.3}] $y 0.4
    }
    return [other $side]
}

# A string end that leaves the row through m3 to the channel above
proc res_end {net string k side} {
    set y [track_y $string $side]
    set x [unit_x $k]
    via via1 $net [expr {$x - 0.3}] $y
    hwire m2 $net [expr {$x - 0.3}] [expr {$x + 0.3}] $y 0.46
    term C1 $net [expr {$x + 0.3}] $y
}

# R1 from vref to ea, left to right; the step over R3 is one long jumper
set r1 [units_of R1]
set exit [chain R1 $r1 top]
res_end vref R1 [lindex $r1 0] top
res_end ea R1 [lindex $r1 end] $exit

# R2 from vref: left half outward in, through the channel to the right end, then inward to R3
set r2 [units_of R2]
set r2_left [lrange $r2 0 [expr {$half - 1}]]
set r2_right [lreverse [lrange $r2 $half end]]
set exit [chain R2 $r2_left top]
res_end vref R2 [lindex $r2_left 0] top
res_end r2_mid R2 [lindex $r2_left end] $exit
set kick_side [chain R2 $r2_right top]
res_end r2_mid R2 [lindex $r2_right 0] top

# R3 from kick, right to left, starting beside the last R2 unit
set r3 [lreverse [units_of R3]]
set kick_unit [lindex $r2_right end]
set y [track_y R2 $kick_side]
via via1 kick [expr {[unit_x [lindex $r3 0]] - 0.3}] $y
hwire m2 kick [expr {[unit_x [lindex $r3 0]] - 0.3}] [expr {[unit_x $kick_unit] - 0.3}] $y 0.4
res_end kick R2 $kick_unit $kick_side
set exit [chain R3 $r3 $kick_side]
res_end e2 R3 [lindex $r3 end] $exit

set res_top [expr {$res_y + $res_l / 2.0 + 2.9}]

# The first channel also carries the capacitors' nets and joins the tail across the stacks
bus_end C1 vss
bus_end C1 vref_drive
bus_end C1 stage1
bus_end C1 tail
set y [open_channel C1 [expr {$res_top + 0.5}]]
set c1_top $y

# Left stack: mirror and output stage, then the input pair
set left_x0 $main_x0

set nmos_h [half_height $nmos $mirror_w $mirror_l]
set row_y [expr {$y + 1.0 + $nmos_h}]
set left_right [mos_row C2 $left_x0 $row_y $mirror_row]
set y [open_channel C2 [expr {$row_y + $nmos_h + 1.0}]]

set pair_h [half_height $pair $pair_w $pair_l]
foreach chan {C3 C4} row $pair_rows {
    set row_y [expr {$y + 1.0 + $pair_h}]
    set left_right [expr {max($left_right, [mos_row $chan $left_x0 $row_y $row])}]
    set y [open_channel $chan [expr {$row_y + $pair_h + 1.0}]]
}
set left_top $y

# Right stack: the pnp array and the capacitors above the first channel, then the pmos row
set right_x0 [expr {$left_right + 4.0}]
set x [expr {[trunks right $right_x0 [row_nets [list $pmos_row]]] + 3.0}]
set band_y [expr {$c1_top + 2.0}]

# pnp array: Q1 in the centre, the eight Q2 units around it, emitters down to C1
set pnp_pitch 7.3
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        set px [expr {$x + $c * $pnp_pitch}]
        set py [expr {$band_y + $r * $pnp_pitch}]
        place $pnp_cell $px $py
        # base ring joined to the collector ring, both on vss
        shape locali vss [expr {$px + 0.2}] [expr {$py + 0.2}] [expr {$px + 1.15}] [expr {$py + 1.15}]
        set ex($r,$c) [expr {$px + 3.35}]
        set ey($r,$c) [expr {$py + 3.35}]
        if {$r == 1 && $c == 1} {
            via via1 ea $ex($r,$c) $ey($r,$c) 1.0
        } else {
            via via1 e2 $ex($r,$c) $ey($r,$c) 1.0
        }
    }
}
hwire m2 e2 $ex(0,0) $ex(0,2) $ey(0,0) 0.8
hwire m2 e2 $ex(2,0) $ex(2,2) $ey(2,0) 0.8
vwire m2 e2 $ex(0,0) $ey(0,0) $ey(2,0) 0.8
vwire m2 e2 $ex(0,2) $ey(0,2) $ey(2,2) 0.8
term C1 ea $ex(1,1) $ey(1,1)
term C1 e2 [expr {$ex(0,0) + 1.0}] $ey(0,0)
set band_top [expr {$band_y + 3 * $pnp_pitch}]
set x [expr {$x + 3 * $pnp_pitch + 6.0}]

# MIM capacitors: the top plate comes down on m4 and the bottom plate on m3 to the first channel
proc mim {size x y top_net bottom_net} {
    global bus_y
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set half_w [expr {$size / 2.0 + 0.93}]
    set half_h [expr {$size / 2.0 + 0.2}]
    set cx [expr {$x + $half_w}]
    set cy [expr {$y + $half_h}]
    place $cell $cx $cy

    set xt [expr {$x + 6.0}]
    set yt $bus_y(C1,$top_net)
    via via2 $top_net $xt $yt
    via via3 $top_net $xt $yt
    vwire m4 $top_net $xt [expr {$yt - 0.25}] [expr {$y + 1.5}] 0.6
    bus_end C1 $top_net $xt

    set xb [expr {$x + 2.0}]
    set yb $bus_y(C1,$bottom_net)
    via via2 $bottom_net $xb $yb
    vwire m3 $bottom_net $xb [expr {$yb - 0.18}] [expr {$y + 0.5}] 0.6
    bus_end C1 $bottom_net $xb
    return [list [expr {$x + 2 * $half_w}] [expr {$y + 2 * $half_h}]]
}
lassign [mim $cd_size $x $band_y vref vss] x top
set band_top [expr {max($band_top, $top)}]
lassign [mim $cc_size [expr {$x + 6.0}] $band_y vref_drive stage1] x top
set band_top [expr {max($band_top, $top)}]
set right_right $x

set pmos_h [half_height $pmos $pmos_w $pmos_l]
set row_y [expr {$band_top + 1.5 + $pmos_h}]
set x [expr {$trunk_base(right) + [llength $trunk_list(right)] * $trunk_pitch + 3.0}]
set right_right [expr {max($right_right, [mos_row C5 $x $row_y $pmos_row])}]
set right_top [open_channel C5 [expr {$row_y + $pmos_h + 1.0}]]

foreach net $trunk_list(right) {
    if {$net in $trunk_list(left) && $net ni [chan_nets C1]} {
        puts stderr "layout: $net has trunks in both stacks and no bus in the first channel"
        quit -noprompt
    }
}
if {$right_right > $res_x + ($n_units * $res_pitch + 1.1) / 2.0} {
    puts stderr "layout: the right stack is wider than the resistor row"
    quit -noprompt
}

# Buses, risers and trunks, then the vias over all of them
load $topcell
array set first_bus [draw_channels]
paint_vias

# Labels on the first bus of each net: the ports in order, then the probed inner nets
set ports {vreg vss ib_core kick vref_drive vref}
set index 1
foreach net [concat $ports {stage1 ea e2 fold tail pbias}] {
    lassign $first_bus($net) x y
    set x [expr {$x + 0.6}]
    box values [snap5 [expr {$x - 0.2}]]um [snap5 [expr {$y - 0.2}]]um \
               [snap5 [expr {$x + 0.2}]]um [snap5 [expr {$y + 0.2}]]um
    label $net c m2
    if {$net in $ports} {
        port make $index
        incr index
    }
}

set errors [check_shorts]
if {$errors} {
    puts stderr "layout: $errors spacing conflicts between nets"
    quit -noprompt
}

select top cell
set bbox [box values]
puts [format "layout: %s is %.2f by %.2f um" $topcell [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] \
          [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
file mkdir $outdir
gds write $outdir/$topcell.gds
quit -noprompt
