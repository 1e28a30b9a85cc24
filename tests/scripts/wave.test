package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test wave-read-1 {a table reads back by name} -body {
    set table [wave::read [table_file w1.txt {time V(A)} {{0 1} {1 2} {2 4}}]]
    list [wave::scale $table] [wave::column $table v(a)]
} -result {{0 1 2} {1 2 4}}

test wave-read-2 {a missing file fails} -body {
    wave::read [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no such file}

test wave-read-3 {a garbled number fails} -body {
    wave::read [table_file w3.txt {time a} {{0 1} {1 x2} {2 3}}]
} -returnCodes error -match glob -result {*is not a number}

test wave-read-4 {a short row fails} -body {
    wave::read [table_file w4.txt {time a b} {{0 1 2} {1 2} {2 3 4}}]
} -returnCodes error -match glob -result {*fields under 3 names}

test wave-read-5 {a scale that goes back fails} -body {
    wave::read [table_file w5.txt {time a} {{0 1} {2 2} {1 3}}]
} -returnCodes error -match glob -result {*does not rise*}

test wave-read-6 {nan is not a number} -body {
    wave::read [table_file w6.txt {time a} {{0 1} {1 nan} {2 3}}]
} -returnCodes error -match glob -result {*is not a number}

test wave-crossings-1 {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [wave::crossings $times $values 0.5 rise] [wave::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test wave-mean-1 {mean of a ramp} -body {
    format %.4f [wave::mean {0 1 2} {0 1 2} 0 2]
} -result 1.0000

test wave-tone-1 {amplitude of a known tone beside a DC level and a harmonic} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-9 / 400}]
        lappend times $t
        lappend values [expr {0.7 + 0.013 * sin(2 * acos(-1) * 1e9 * $t + 0.4) + 0.005 * cos(2 * acos(-1) * 2e9 * $t)}]
    }
    format %.4f [wave::tone $times $values 1e9 1e-9 9e-9]
} -result 0.0130

test wave-tone-2 {a window under one period fails} -body {
    wave::tone {0 1e-9 2e-9} {0 1 0} 1e9 0 0.5e-9
} -returnCodes error -match glob -result {*periods*}

cleanupTests
