package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]


test tone-1 {gain of 20 dB, with a phase shift and a DC level} -body {
    set path [sampled tn1.txt {time v(rfout) v(src)} 0 40e-9 10e-12 [list \
        {1.7 + 0.0632 * sin(2 * acos(-1) * 900e6 * $t - 1.1)} {0.00632 * sin(2 * acos(-1) * 900e6 * $t)}]]
    script tone $path
} -result {gain_db = 20.000}

test tone-2 {a loss is negative, so source and output are not swapped} -body {
    set path [sampled tn2.txt {time v(rfout) v(src)} 0 40e-9 10e-12 [list \
        {0.000632 * sin(2 * acos(-1) * 900e6 * $t)} {0.00632 * sin(2 * acos(-1) * 900e6 * $t)}]]
    script tone $path
} -result {gain_db = -20.000}

test tone-3 {a tone at another frequency is not counted} -body {
    set path [sampled tn3.txt {time v(rfout) v(src)} 0 40e-9 10e-12 [list \
        {0.0632 * sin(2 * acos(-1) * 900e6 * $t) + 0.1 * sin(2 * acos(-1) * 1800e6 * $t)} {0.00632 * sin(2 * acos(-1) * 900e6 * $t)}]]
    script tone $path
} -result {gain_db = 20.000}

test tone-4 {a record shorter than the window fails} -body {
    set path [sampled tn4.txt {time v(rfout) v(src)} 0 10e-9 10e-12 [list "0" {0.00632 * sin(2 * acos(-1) * 900e6 * $t)}]]
    script tone $path
} -returnCodes error -match glob -result {*outside the record*}

test tone-5 {a garbled file fails} -body {
    set path [tcltest::makeFile "time v(rfout) v(src)\n0 1 1\n1e-9 1 \n" tn5.txt]
    script tone $path
} -returnCodes error -match glob -result {*fields under 3 names*}

test tone-6 {a required flag at 1 lets the gain through} -body {
    set path [sampled tn6.txt {time v(rfout) v(src) search_ok} 0 40e-9 10e-12 [list \
        {0.0632 * sin(2 * acos(-1) * 900e6 * $t)} {0.00632 * sin(2 * acos(-1) * 900e6 * $t)} 1]]
    script tone [list $path -require search_ok]
} -result {gain_db = 20.000}

test tone-7 {a required flag at 0 fails} -body {
    set path [sampled tn7.txt {time v(rfout) v(src) search_ok} 0 40e-9 10e-12 [list \
        {0.0632 * sin(2 * acos(-1) * 900e6 * $t)} {0.00632 * sin(2 * acos(-1) * 900e6 * $t)} 0]]
    script tone [list $path -require search_ok]
} -returnCodes error -match glob -result {*search_ok ends at 0*}

test tone-8 {a required flag that is not in the record fails} -body {
    set path [sampled tn8.txt {time v(rfout) v(src)} 0 40e-9 10e-12 [list \
        {0.0632 * sin(2 * acos(-1) * 900e6 * $t)} {0.00632 * sin(2 * acos(-1) * 900e6 * $t)}]]
    script tone [list $path -require search_ok]
} -returnCodes error -match glob -result {*search_ok*}

cleanupTests
