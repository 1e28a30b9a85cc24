package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts nf.tcl]

# input noise density of a source alone at 290 K, 50 ohm
set source290 [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]

test nf-1 {a 3 dB noise figure at 16.85 C} -body {
    set density [expr {$source290 * sqrt(2)}]
    set path [table_file nf1.txt {frequency inoise_spectrum} [list [list 8e8 $density] [list 9e8 $density] [list 1e9 $density]]]
    script nf [list $path -temp 16.85]
} -result "nf_max_db = 3.0103\nnf_max_mhz = 800.0"

test nf-2 {at 85 C the hot source is moved to 290 K} -body {
    # F = 2 at 290 K; the same circuit at 358.15 K adds the source's extra 68.15 K
    set density [expr {sqrt(2 * $source290 ** 2 + 4 * 1.380649e-23 * 68.15 * 50)}]
    set path [table_file nf2.txt {frequency inoise_spectrum} [list [list 8e8 $density] [list 1e9 $density]]]
    script nf [list $path -temp 85]
} -result "nf_max_db = 3.0103\nnf_max_mhz = 800.0"

test nf-3 {the worst point is found rising or falling, and points outside the band are left out} -body {
    set low [expr {$source290 * sqrt(1.5)}]
    set high [expr {$source290 * sqrt(2.5)}]
    set outside [expr {$source290 * 10}]
    set rising [table_file nf3a.txt {frequency inoise_spectrum} [list [list 7e8 $outside] [list 8e8 $low] [list 9e8 $low] [list 1e9 $high] [list 1.1e9 $outside]]]
    set falling [table_file nf3b.txt {frequency inoise_spectrum} [list [list 7e8 $outside] [list 8e8 $high] [list 9e8 $low] [list 1e9 $low] [list 1.1e9 $outside]]]
    list [script nf [list $rising -temp 16.85]] [script nf [list $falling -temp 16.85]]
} -result [list "nf_max_db = 3.9794\nnf_max_mhz = 1000.0" "nf_max_db = 3.9794\nnf_max_mhz = 800.0"]

test nf-4 {a record that misses the band's edge fails} -body {
    set path [table_file nf4.txt {frequency inoise_spectrum} [list [list 8e8 $source290] [list 9e8 $source290]]]
    script nf [list $path -temp 16.85]
} -returnCodes error -match glob -result {*does not span*}

test nf-5 {a missing file fails} -body {
    script nf [list [file join [temporaryDirectory] none.txt] -temp 27]
} -returnCodes error -match glob -result {*no such file*}

test nf-6 {a garbled file fails} -body {
    set path [tcltest::makeFile "frequency inoise_spectrum\n8e8 1e-9\n9e8 oops\n1e9 1e-9\n" nf6.txt]
    script nf [list $path -temp 27]
} -returnCodes error -match glob -result {*not a number*}

test nf-7 {no temperature fails} -body {
    set path [table_file nf7.txt {frequency inoise_spectrum} [list [list 8e8 $source290] [list 1e9 $source290]]]
    script nf [list $path -temp ""]
} -returnCodes error -match glob -result {*needs a number*}

test nf-8 {noise below the source's own is refused} -body {
    set path [table_file nf8.txt {frequency inoise_spectrum} [list [list 8e8 1e-10] [list 1e9 1e-10]]]
    script nf [list $path -temp 27]
} -returnCodes error -match glob -result {*below 1*}

cleanupTests
