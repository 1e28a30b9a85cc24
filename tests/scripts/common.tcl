# waveform files for the tests, written into tcltest's temporary folder

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts wave.tcl]

proc table_file {name header rows} {
    set text [join $header " "]\n
    foreach row $rows {
        append text [join $row " "]\n
    }
    return [tcltest::makeFile $text $name]
}

# A sampled signal, from a Tcl expression in t.
proc sampled {name header start stop step expressions} {
    set rows {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$start + $index * $step}]
        lappend rows [concat $t [lmap expression $expressions {expr $expression}]]
    }
    return [table_file $name $header $rows]
}

proc script {name arguments} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    return [exec tclsh [file join $root scripts $name.tcl] {*}$arguments 2>@1]
}
