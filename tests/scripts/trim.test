package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A search that starts at 0.5 us, compares in the 100 ns periods that end at
# 2.2, 2.4, 2.6, 2.8 and 3.0 us, ends at 3.05 us on code 22 (10110), and moves the
# core current from 1.80 mA to 2.02 mA. The replica drop steps from 470 mV to
# 455 mV at 2.95 us, inside the last compare period, while the reference drop
# stays at 480 mV. Each compare starts 3 ns into a 12 ns decision window, unless
# windows are given as their start times.
proc trim_record {name args} {
    set defaults {start 500e-9 done 3.05e-6 fail 0 periods {2.2e-6 2.4e-6 2.6e-6 2.8e-6 3.0e-6} code 22 windows {} supply 1.8}
    set options [dict merge $defaults $args]
    set windows [dict get $options windows]
    if {![llength $windows]} {
        set windows [lmap stop [dict get $options periods] {expr {$stop - 103e-9}}]
    }
    set high [dict get $options supply]
    set rows {}
    for {set index 0} {$index <= 3500} {incr index} {
        set t [expr {$index * 1e-9}]
        set started [expr {$t >= [dict get $options start]}]
        set ended [expr {$t >= [dict get $options done]}]
        set latch 0.0
        foreach stop [dict get $options periods] {
            if {$t >= $stop - 100e-9 && $t < $stop} {
                set latch $high
            }
        }
        set window 0
        foreach begin $windows {
            if {$t > $begin && $t < $begin + 12e-9} {
                set window 1
            }
        }
        set row [list $t $high [expr {$ended ? 2.02e-3 : 1.80e-3}] [expr {$started ? $high : 0.0}] [expr {$ended ? $high : 0.0}] \
            [expr {[dict get $options fail] && $ended ? $high : 0.0}] $latch $window \
            [expr {$t >= 2.95e-6 ? 0.455 : 0.470}] 0.480]
        foreach bit {0 1 2 3 4} {
            lappend row [expr {$ended && ([dict get $options code] >> $bit) & 1 ? $high : 0.0}]
        }
        lappend rows $row
    }
    return [table_file $name {time vddd core trim_start trim_done trim_fail latch window drop_replica drop_reference code0 code1 code2 code3 code4} $rows]
}

test trim-1 {figures of a normal search} -body {
    script trim [trim_record tr1.txt]
} -result "untrimmed_ma = 1.8000\ncore_ma = 2.0200\ncode = 22\nsense_min_mv = 455.0000\nsearch_ns = 2550.0000"

test trim-2 {the smaller drop is taken whichever resistor has it} -body {
    set path [trim_record tr2.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    # swap the two drop columns
    set swapped {}
    foreach line [split [string trim $text] \n] {
        lappend swapped [join [lreplace $line 8 9 [lindex $line 9] [lindex $line 8]] " "]
    }
    set other [tcltest::makeFile [join $swapped \n] tr2b.txt]
    list [lindex [split [script trim $path] \n] 3] [lindex [split [script trim $other] \n] 3]
} -result {{sense_min_mv = 455.0000} {sense_min_mv = 455.0000}}

test trim-3 {code bits keep their weights} -body {
    lindex [split [script trim [trim_record tr3.txt code 9]] \n] 2
} -result {code = 9}

test trim-4 {a search that never ends fails} -body {
    script trim [trim_record tr4.txt done 9e-6]
} -returnCodes error -match glob -result {*TRIM_DONE never rises*}

test trim-5 {a failed search fails} -body {
    script trim [trim_record tr5.txt fail 1]
} -returnCodes error -match glob -result {*TRIM_FAIL is high*}

test trim-6 {four compare periods are not a search} -body {
    script trim [trim_record tr6.txt periods {2.2e-6 2.4e-6 2.6e-6 2.8e-6}]
} -returnCodes error -match glob -result {*4 compare periods*}

test trim-7 {a record that stops soon after TRIM_DONE fails} -body {
    script trim [trim_record tr7.txt done 3.3e-6]
} -returnCodes error -match glob -result {*ends 20? ns after TRIM_DONE*}

test trim-9 {a last compare period that ends just after TRIM_DONE rises still counts} -body {
    script trim [trim_record tr9.txt periods {2.2e-6 2.4e-6 2.6e-6 2.8e-6 3.052e-6}]
} -result "untrimmed_ma = 1.8000\ncore_ma = 2.0200\ncode = 22\nsense_min_mv = 455.0000\nsearch_ns = 2550.0000"

test trim-10 {a compare period long after TRIM_DONE is not counted} -body {
    script trim [trim_record tr10.txt periods {2.2e-6 2.4e-6 2.6e-6 2.8e-6 3.2e-6}]
} -returnCodes error -match glob -result {*4 compare periods*}

test trim-11 {a compare that starts before its decision window fails} -body {
    script trim [trim_record tr11.txt windows {2.0992e-6 2.297e-6 2.497e-6 2.697e-6 2.897e-6}]
} -returnCodes error -match glob -result {*starts at 2099.5 ns is not inside a decision window at 2098.5 ns*}

test trim-12 {a window that ends while the latch regenerates fails} -body {
    script trim [trim_record tr12.txt windows {2.097e-6 2.297e-6 2.497e-6 2.697e-6 2.892e-6}]
} -returnCodes error -match glob -result {*starts at 2899.5 ns is not inside a decision window at 2904.5 ns*}

test trim-13 {a record without decision windows fails} -body {
    script trim [trim_record tr13.txt windows {5e-6}]
} -returnCodes error -match glob -result {*not inside a decision window*}

test trim-14 {a TRIM_FAIL that rests a few nanovolts above ground is low} -body {
    set path [trim_record tr14.txt supply 1.62]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split [string trim $text] \n] {
        lappend rows [join [expr {[llength $rows] ? [lreplace $line 5 5 [expr {3e-9 + 1e-12 * [llength $rows]}]] : $line}] " "]
    }
    set other [tcltest::makeFile [join $rows \n] tr14b.txt]
    lindex [split [script trim $other] \n] 2
} -result {code = 22}

test trim-15 {a record without the logic supply fails} -body {
    set path [trim_record tr15.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set other [tcltest::makeFile [string map {vddd vdd_other} $text] tr15b.txt]
    script trim $other
} -returnCodes error -match glob -result {*no vector 'vddd'*}

test trim-16 {the outcome of a search names the code in bits and in decimal} -body {
    script trim [list [trim_record tr16.txt code 9] -outcome 1]
} -result "CODE\[4:0\] = 01001 (9)\nTRIM_DONE = 1\nTRIM_FAIL = 0\ncore current = 2.0200 mA"

test trim-17 {a search that ends with TRIM_FAIL is an error and still shows its code} -body {
    script trim [list [trim_record tr17.txt code 31 fail 1] -outcome 1]
} -returnCodes error -match glob -result {*CODE\[4:0\] = 11111 (31)*TRIM_FAIL = 1*the search failed*}

test trim-18 {a search that never raises TRIM_DONE is an error} -body {
    script trim [list [trim_record tr18.txt done 9e-6] -outcome 1]
} -returnCodes error -match glob -result "*TRIM_DONE = 0*the search failed*"

test trim-8 {a missing file fails} -body {
    script trim [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
