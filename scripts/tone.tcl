#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval tone {}

# gain of the last whole periods of a tone, output over source
proc tone::gain {table f periods output source} {
    set times [wave::scale $table]
    set stop [lindex $times end]
    set start [expr {$stop - $periods / $f}]
    set out [wave::tone $times [wave::column $table $output] $f $start $stop]
    set in [wave::tone $times [wave::column $table $source] $f $start $stop]
    if {$in <= 0 || $out <= 0} {
        wave::fail "no tone at $f Hz on [expr {$in <= 0 ? $source : $output}]"
    }
    return [expr {20 * log10($out / $in)}]
}

# A bench can name a column that must end at 1, such as a search that ended
# normally, so that a gain is never printed for a part that did not get there.
proc tone::require {table name} {
    set values [wave::column $table $name]
    if {[lindex $values end] != 1} {
        wave::fail "$name ends at [lindex $values end], not 1"
    }
}

proc tone::main {arguments} {
    set options [wave::options {-f 900e6 -periods 20 -output v(rfout) -source v(src) -require ""} $arguments tone.txt]
    set table [wave::read [dict get $options file]]
    if {[dict get $options -require] ne ""} {
        tone::require $table [dict get $options -require]
    }
    set gain [tone::gain $table [wave::number $options -f] \
        [wave::number $options -periods] [dict get $options -output] [dict get $options -source]]
    puts [format "gain_db = %.3f" $gain]
}

wave::run tone {tone::main $::argv}
