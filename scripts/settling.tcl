#!/usr/bin/env tclsh
# Usage: tclsh scripts/settling.tcl RECORD ?-vector input? ?-settled 196e-9?
#
# How far each step of the search had settled when the comparator judged it. For
# every change of the code on the pins during the search, the share of the step that
# the vector still lacked at the next LATCH rise, against its value a little before
# the following change (-settled after the step). A negative share lies past the
# settled value. Reads a trim bench record. The default vector is the comparator's
# own input, the difference of its two filtered gates, because the replica drop
# ahead of the input filter settled well before the gate behind it did.

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval settling {}

# The code on the pins at every point of the record.
proc settling::codes {table} {
    set times [wave::scale $table]
    set high [expr {[lindex [wave::column $table vddd] end] / 2.0}]
    set bits [lmap bit {0 1 2 3 4} {wave::column $table code$bit}]
    set changes {}
    set previous -1
    for {set index 0} {$index < [llength $times]} {incr index} {
        set code 0
        foreach bit {0 1 2 3 4} {
            if {[lindex $bits $bit $index] > $high} {
                incr code [expr {1 << $bit}]
            }
        }
        if {$code != $previous} {
            lappend changes [lindex $times $index] $code
            set previous $code
        }
    }
    return $changes
}

# One line a step judged by a LATCH rise within 150 ns: code, time in ns, step in
# the vector's units, and the share still lacking at the rise in percent.
proc settling::steps {table vector settled} {
    set times [wave::scale $table]
    set values [wave::column $table $vector]
    set rises [trim::edges $table latch rise]
    set steps {}
    foreach {time code} [settling::codes $table] {
        set next [lmap rise $rises {expr {$rise > $time ? $rise : [continue]}}]
        if {![llength $next] || [lindex $next 0] - $time > 150e-9} {
            continue
        }
        if {$time + $settled > [lindex $times end]} {
            continue
        }
        set before [wave::at $times $values [expr {$time - 2e-9}]]
        set after [wave::at $times $values [expr {$time + $settled}]]
        set judged [wave::at $times $values [lindex $next 0]]
        if {abs($after - $before) < 1e-12} {
            continue
        }
        lappend steps [list $code [expr {$time * 1e9}] [expr {$after - $before}] \
            [expr {100.0 * ($after - $judged) / ($after - $before)}]]
    }
    return $steps
}

proc settling::main {arguments} {
    if {[llength $arguments] % 2 == 0} {
        wave::fail "usage: tclsh scripts/settling.tcl RECORD ?-vector NAME? ?-settled SECONDS?"
    }
    set options [wave::options {-vector input -settled 196e-9} $arguments ""]
    set table [wave::read [dict get $options file]]
    set steps [settling::steps $table [dict get $options -vector] [wave::number $options -settled]]
    if {![llength $steps]} {
        wave::fail "no step of the code is judged by a LATCH rise in [dict get $options file]"
    }
    foreach step $steps {
        lassign $step code time size share
        puts [format "code %2d at %.1f ns: step %+.4g, %.1f %% left at the LATCH rise" $code $time $size $share]
    }
}

wave::run settling {settling::main $::argv}
