# Writes one synthetic waveform table as ngspice's wrdata lays it out

proc write_table {path names rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.9e $value}] {  }]"
    }
    close $handle
}
