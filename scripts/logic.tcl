# Logic bench and reset test of rembar_ctrl in Icarus, a command bench

namespace eval logic {}

# The one value printed as "name = N" in a bench's output
proc logic::figure {output name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
    if {[llength $found] == 0} {
        error "no '$name = N' line in the bench's output"
    }
    if {[llength $found] > 2} {
        error "'$name' is printed [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "'$name = $value' is not a count"
    }
    return $value
}

proc logic::compile {folder name sources} {
    set image [file join $folder $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s $name -o $image {*}$sources 2>@1} message]} {
        error "$name did not compile: $message"
    }
    return $image
}

proc logic::simulate {image params log} {
    set status [catch {exec vvp -n $image +rembar_params=$params 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "[file tail $image] stopped: [lindex [split $output \n] end]"
    }
    return $output
}

# Compiles and runs one bench, echoes its lines that match pattern, and returns
# the count that it prints as name
proc logic::bench {folder top sources params pattern name} {
    set image [compile $folder $top $sources]
    set output [simulate $image $params [file join $folder $top.log]]
    foreach line [split $output \n] {
        if {[string match $pattern $line]} {
            puts $line
        }
    }
    return [figure $output $name]
}

proc logic::run {root folder} {
    set rtl [file join $root rtl rembar_ctrl.sv]
    set model [file join $root model rembar_model.sv]
    set params [file join $root model params typical.txt]
    set bench [file join $root benches logic ctrl_tb.sv]
    set reset [file join $root benches logic reset_tb.sv]
    foreach path [list $rtl $model $params $bench $reset] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    file mkdir $folder

    set failures [bench $folder ctrl_tb [list $bench $rtl $model] $params "FAIL *" failures]
    set unknowns [bench $folder reset_tb [list $reset $rtl $model] $params "unknown: *" reset_unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    if {[catch {logic::run $root $folder} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
