#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval trim {}

# Logic levels are judged at half the logic supply, which the record carries, so that a
# pin that never moves is read as low or high and not at half its own noise.
proc trim::threshold {table} {
    set supply [lindex [wave::column $table vddd] end]
    if {$supply < 1.0} {
        wave::fail "the logic supply ends at $supply V"
    }
    return [expr {0.5 * $supply}]
}

proc trim::edges {table name direction} {
    return [wave::crossings [wave::scale $table] [wave::column $table $name] [trim::threshold $table] $direction]
}

proc trim::level {table name t} {
    return [expr {[wave::at [wave::scale $table] [wave::column $table $name] $t] > [trim::threshold $table]}]
}

# Each compare must start inside a decision window, where the deck's breakpoints hold
# the integrator to short steps, and the window must last while the latch regenerates.
proc trim::check_windows {table compares lead regenerate} {
    set times [wave::scale $table]
    set window [wave::column $table window]
    foreach rise $compares {
        foreach t [list [expr {$rise - $lead}] [expr {$rise + $regenerate}]] {
            if {[wave::at $times $window $t] < 0.5} {
                wave::fail "the compare that starts at [format %.1f [expr {$rise * 1e9}]] ns is not inside a decision window at [format %.1f [expr {$t * 1e9}]] ns"
            }
        }
    }
}

# Figures of one search: the core current before it (the reset code) and after it,
# the code it ended on, and the smaller sense drop just before the last compare
# period ends. The record must run at least 300 ns past TRIM_DONE.
proc trim::figures {table window} {
    set times [wave::scale $table]
    set core [wave::column $table core]

    set starts [trim::edges $table trim_start rise]
    if {![llength $starts]} {
        wave::fail "TRIM_START never rises"
    }
    set start [lindex $starts 0]
    set dones [lmap t [trim::edges $table trim_done rise] {expr {$t > $start ? $t : [continue]}}]
    if {![llength $dones]} {
        wave::fail "TRIM_DONE never rises after TRIM_START at [format %.4g $start] s"
    }
    set done [lindex $dones 0]
    set stop [lindex $times end]
    if {$stop - $done < 300e-9} {
        wave::fail "the record ends [format %.0f [expr {($stop - $done) * 1e9}]] ns after TRIM_DONE"
    }
    if {[trim::level $table trim_fail $stop]} {
        wave::fail "TRIM_FAIL is high at the end of the search"
    }

    # The last compare period ends on the clock edge that raises TRIM_DONE, and its
    # edge may cross a little after TRIM_DONE does.
    set compares [lmap t [trim::edges $table latch fall] {expr {$t > $start && $t <= $done + 20e-9 ? $t : [continue]}}]
    if {[llength $compares] != 5} {
        wave::fail "[llength $compares] compare periods in the search, not 5"
    }
    set rises [lmap t [trim::edges $table latch rise] {expr {$t > $start && $t <= $done ? $t : [continue]}}]
    if {[llength $rises] != 5} {
        wave::fail "[llength $rises] compare starts in the search, not 5"
    }
    trim::check_windows $table $rises 1e-9 5e-9
    set last [expr {[lindex $compares end] - 1e-9}]
    set drops [lmap name {drop_replica drop_reference} {wave::at $times [wave::column $table $name] $last}]

    set code 0
    foreach bit {0 1 2 3 4} {
        incr code [expr {[trim::level $table code$bit $stop] << $bit}]
    }

    return [dict create \
        untrimmed_ma [expr {1e3 * [wave::mean $times $core [expr {[lindex $rises 0] - $window}] [lindex $rises 0]]}] \
        core_ma [expr {1e3 * [wave::mean $times $core [expr {$stop - $window}] $stop]}] \
        code $code \
        sense_min_mv [expr {1e3 * [tcl::mathfunc::min {*}$drops]}] \
        search_ns [expr {1e9 * ($done - $start)}]]
}

# The outcome of one search as a person at the tester reads it: the code, both flags
# and the core current at the end. Only a search that ended without TRIM_DONE, or with
# TRIM_FAIL, is an error, so that a reference other than 100 uA can be tried.
proc trim::outcome {table window} {
    set times [wave::scale $table]
    set stop [lindex $times end]
    set code 0
    set bits ""
    foreach bit {4 3 2 1 0} {
        set level [trim::level $table code$bit $stop]
        append bits $level
        incr code [expr {$level << $bit}]
    }
    set done [trim::level $table trim_done $stop]
    set fail [trim::level $table trim_fail $stop]
    set core [expr {1e3 * [wave::mean $times [wave::column $table core] [expr {$stop - $window}] $stop]}]
    set lines [list "CODE\[4:0\] = $bits ($code)" "TRIM_DONE = $done" "TRIM_FAIL = $fail" \
        [format "core current = %.4f mA" $core]]
    if {!$done || $fail} {
        wave::fail "[join $lines \n]\nthe search failed: TRIM_DONE is $done and TRIM_FAIL is $fail at [format %.0f [expr {$stop * 1e9}]] ns"
    }
    return [join $lines \n]
}

proc trim::main {arguments} {
    set options [wave::options {-window 200e-9 -outcome 0} $arguments trim.txt]
    set table [wave::read [dict get $options file]]
    if {[dict get $options -outcome]} {
        puts [trim::outcome $table [wave::number $options -window]]
        return
    }
    set figures [trim::figures $table [wave::number $options -window]]
    dict for {name value} $figures {
        puts [format [expr {$name eq "code" ? "%s = %d" : "%s = %.4f"}] $name $value]
    }
}

wave::run trim {trim::main $::argv}
