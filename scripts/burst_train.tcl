# A long train of battery bursts on rembar_model in Icarus, kept in records/

namespace eval train {
    variable names {frames battery_steps ready_falls dvref_mv vreg_min_v vreg_max_v}
}

# The bench's figures as a dict; every one must be there, once, as a number
proc train::figures {output} {
    variable names
    set started [regexp -all -inline -line {^started = (\S+)\s*$} $output]
    if {$started eq ""} {
        error "no 'started' line in the bench's output"
    }
    if {[lindex $started 1] ne "1"} {
        error "the model never became ready before the first burst"
    }
    set found [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
        if {[llength $lines] != 2} {
            error "'$name' is printed [expr {[llength $lines] / 2}] times, not once"
        }
        set value [lindex $lines 1]
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
            error "'$name = $value' is not a number"
        }
        dict set found $name $value
    }
    return $found
}

# Limits of the burst bench's rows in a signoff configuration, as a dict of
# figure name to {min max}, an empty string where a side has no bound. The
# train is held to the same rows as the transistor burst bench.
proc train::limits {config} {
    if {![file isfile $config]} {
        error "no configuration $config"
    }
    set handle [open $config]
    set text [read $handle]
    close $handle
    set limits [dict create]
    set inspec 0
    set block [dict create]
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inspec && [dict exists $block figure] && [string match burst.* [dict get $block figure]]} {
                set bounds {}
                foreach key {min max} {
                    lappend bounds [expr {[dict exists $block $key] ? [dict get $block $key] : ""}]
                }
                dict set limits [string range [dict get $block figure] 6 end] $bounds
            }
            set inspec [expr {$line eq {[[spec]]}}]
            set block [dict create]
        } elseif {$inspec && [regexp {^(figure|min|max)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim [string trim $value] \"]
            if {$key ne "figure" && ![string is double -strict $value]} {
                error "the $key '$value' of a row in [file tail $config] is not a number"
            }
            dict set block $key $value
        }
    }
    foreach name {ready_falls dvref_mv vreg_min_v vreg_max_v} {
        if {![dict exists $limits $name]} {
            error "[file tail $config] has no row on burst.$name"
        }
    }
    return $limits
}

# Each limited figure as a line "name = value (limit): met" or "missed"; returns
# the lines and the count of misses
proc train::judge {figures limits} {
    set lines {}
    set misses 0
    dict for {name bounds} $limits {
        if {![dict exists $figures $name]} {
            error "the train prints no $name"
        }
        set value [dict get $figures $name]
        lassign $bounds low high
        set words {}
        set met 1
        if {$low ne ""} {
            lappend words "at least $low"
            if {$value < $low} {set met 0}
        }
        if {$high ne ""} {
            lappend words "at most $high"
            if {$value > $high} {set met 0}
        }
        if {!$met} {incr misses}
        lappend lines "$name = $value ([join $words {, }]): [expr {$met ? "met" : "missed"}]"
    }
    return [list $lines $misses]
}

proc train::run {root folder} {
    set bench [file join $root benches train burst_train_tb.sv]
    set model [file join $root model rembar_model.sv]
    set params [file join $root model params typical.txt]
    foreach path [list $bench $model $params] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    file mkdir $folder
    set image [file join $folder burst_train_tb.vvp]
    if {[catch {exec iverilog -g2012 -s burst_train_tb -o $image $bench $model 2>@1} message]} {
        error "the bench did not compile: $message"
    }
    set status [catch {exec vvp -n $image +rembar_params=$params 2>@1} output]
    set handle [open [file join $folder burst_train.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "the simulation stopped: [lindex [split $output \n] end]"
    }
    return [figures $output]
}

# Where the run came from: the commit, and the model's own files by content
proc train::origin {root} {
    set lines {}
    if {[catch {exec git -C $root rev-parse HEAD} commit]} {
        error "no git commit for $root: $commit"
    }
    set changed [exec git -C $root status --porcelain --untracked-files=no]
    lappend lines "commit: $commit[expr {$changed eq "" ? "" : " with uncommitted changes"}]"
    foreach path {model/rembar_model.sv model/params/typical.txt} {
        set blob [exec git -C $root hash-object [file join $root $path]]
        lappend lines "$path: git blob $blob"
    }
    return $lines
}

proc train::write_record {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set record [file join $root records burst-train.txt]
    set lines [list "Burst train on rembar_model, typical parameters: 200 frames of 10 ms, four 577 us bursts" \
        "in each from 3.6 to 2.1 V and back with 1 us edges, figures taken after ready" \
        "" "command: make burst-train"]
    if {[catch {train::origin $root} origin]} {
        puts stderr "burst-train: $origin"
        exit 1
    }
    lappend lines {*}$origin ""
    set start [clock seconds]
    if {[catch {train::run $root [file join $root build burst_train]} figures]} {
        lappend lines "failed: $figures"
        train::write_record $record $lines
        puts stderr "burst-train: $figures"
        exit 1
    }
    if {[catch {
        set limits [train::limits [file join $root signoff rembar.toml]]
        train::judge $figures $limits
    } judged]} {
        lappend lines "failed: $judged"
        train::write_record $record $lines
        puts stderr "burst-train: $judged"
        exit 1
    }
    lassign $judged limited misses
    dict for {name value} $figures {
        if {![dict exists $limits $name]} {
            lappend lines "$name = $value"
        }
    }
    lappend lines {*}$limited
    lappend lines "" "limits: the burst rows of signoff/rembar.toml, $misses missed" \
        "wall time: [expr {[clock seconds] - $start}] s"
    train::write_record $record $lines
    puts [join $lines \n]
    if {$misses > 0} {
        exit 1
    }
}
