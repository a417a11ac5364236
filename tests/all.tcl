# Runs every tests/*.test file and closes with one line of counts
#
# A test named in tests/misses is a known failure: it still runs and is
# printed, but does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests]
file mkdir $scratch

set misses {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

array set count {passed 0 failed 0 missed 0}
set names {}

proc report {name ok detail} {
    global count misses names
    if {$name in $names} {
        error "two tests are named $name"
    }
    lappend names $name
    if {$ok} {
        incr count(passed)
        puts "pass  $name"
    } elseif {$name in $misses} {
        incr count(missed)
        puts "MISS  $name (listed in tests/misses): $detail"
    } else {
        incr count(failed)
        puts "FAIL  $name: $detail"
    }
}

# The script's result must equal expected, or lie within tolerance of it.
proc test {name script expected {tolerance ""}} {
    if {[catch {uplevel #0 $script} result]} {
        report $name 0 "error: $result"
        return
    }
    if {$tolerance eq ""} {
        report $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    } elseif {![string is double -strict $result]} {
        report $name 0 "got '$result', not a number"
    } else {
        report $name [expr {abs($result - $expected) <= $tolerance}] "got $result, expected $expected within $tolerance"
    }
}

# The script must fail with an error that matches pattern.
proc test_error {name script pattern} {
    if {![catch {uplevel #0 $script} result]} {
        report $name 0 "no error; it returned '$result'"
    } else {
        report $name [string match -nocase $pattern $result] "error '$result' does not match '$pattern'"
    }
}

# A program's exit code and output.
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        report [file tail $file] 0 "the file did not run: $message"
    }
}
foreach name $misses {
    if {$name ni $names} {
        report "misses:$name" 0 "tests/misses names a test that does not exist"
    }
}

if {$count(passed) + $count(failed) + $count(missed) == 0} {
    puts "no test ran"
    exit 1
}
if {$count(missed)} {
    puts "$count(missed) listed misses"
}
puts "$count(passed) passed, $count(failed) failed"
exit [expr {$count(failed) > 0}]
