# Writes one synthetic waveform table as ngspice's wrdata lays it out

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts measure.tcl]

proc write_table {path names rows} {
    measure::write_table $path $names $rows
}
