# Reading SPICE netlists and walking their hierarchy

namespace eval netlist {}

# Returns a dict of subcircuit name -> {ports {...} elements {{name nodes... model params}...}}.
# Element lines keep the words before the first key=value as nodes and model.
proc netlist::read {paths} {
    set circuits {}
    foreach path $paths {
        if {![file readable $path]} {
            error "no netlist $path"
        }
        set handle [open $path r]
        set text [::read $handle]
        close $handle

        set lines {}
        set number 0
        foreach line [split $text "\n"] {
            incr number
            regsub {\s+[$;].*$} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $lines]} {
                    error "$path line $number: a continuation with nothing before it"
                }
                lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
                continue
            }
            lappend lines [list $number $line]
        }

        set inside ""
        foreach entry $lines {
            lassign $entry number line
            regsub -all {\s*=\s*} $line {=} line
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            switch -glob -- $first {
                .subckt {
                    if {$inside ne ""} {
                        error "$path line $number: .subckt inside $inside"
                    }
                    set inside [lindex $words 1]
                    if {$inside eq ""} {
                        error "$path line $number: .subckt with no name"
                    }
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0 || $word eq "params:"} {
                            break
                        }
                        lappend ports $word
                    }
                    dict set circuits $inside [dict create ports $ports elements {}]
                }
                .ends {
                    if {$inside eq ""} {
                        error "$path line $number: .ends with no .subckt open"
                    }
                    set inside ""
                }
                .* {
                }
                default {
                    if {$inside eq ""} {
                        continue
                    }
                    set nodes {}
                    set params {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} {
                            lassign [split $word =] key value
                            dict set params $key $value
                        } elseif {[dict size $params]} {
                            error "$path line $number: '$word' after the parameters"
                        } else {
                            lappend nodes $word
                        }
                    }
                    set element [dict create name $first params $params]
                    if {[string match x* $first]} {
                        if {[llength $nodes] < 2} {
                            error "$path line $number: an instance needs nodes and a subcircuit"
                        }
                        dict set element model [lindex $nodes end]
                        dict set element nodes [lrange $nodes 0 end-1]
                    } else {
                        dict set element model ""
                        dict set element nodes $nodes
                    }
                    dict with circuits $inside {
                        lappend elements $element
                    }
                }
            }
        }
        if {$inside ne ""} {
            error "$path: .subckt $inside has no .ends"
        }
    }
    return $circuits
}

# A number as SPICE writes it, with a scale suffix.
proc netlist::number {text} {
    set text [string tolower [string trim $text {'{}"}]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value scale]} {
        error "'$text' is not a number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales $scale]}]
    }
    return [expr {double($value)}]
}

# Every element below top, flattened. Calls body with the element dict, its
# instance path and its nodes mapped to the top's net names. A subcircuit
# that is not in the netlist is taken as a kit device.
proc netlist::walk {circuits top command} {
    if {![dict exists $circuits $top]} {
        error "no subcircuit $top"
    }
    set map {}
    foreach port [dict get $circuits $top ports] {
        dict set map $port $port
    }
    Walk $circuits $top "" $map $command 0
}

proc netlist::Walk {circuits name path map command depth} {
    if {$depth > 32} {
        error "the hierarchy under $name is deeper than 32 levels"
    }
    foreach element [dict get $circuits $name elements] {
        set nodes {}
        foreach node [dict get $element nodes] {
            if {$node in {0 gnd}} {
                lappend nodes 0
            } elseif {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } else {
                lappend nodes "$path$node"
            }
        }
        set model [dict get $element model]
        set here "$path[dict get $element name]"
        if {$model ne "" && [dict exists $circuits $model]} {
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$here has [llength $nodes] nodes but $model has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            Walk $circuits $model "$here." $inner $command [expr {$depth + 1}]
        } else {
            uplevel #0 [list {*}$command $element $here $nodes]
        }
    }
}
