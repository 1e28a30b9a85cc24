package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# EN steps at 20 ns, so on the 0.1 ns grid it crosses its middle at 19.95 ns.
# The current settles on 16 uA with a 10 ns time constant from 20 ns. From
# below, 5 % is then reached 0.05 + 10 * ln(20) = 30.01 ns after the edge, and
# 10 % after 0.05 + 10 * ln(10) = 23.08 ns. READY steps at 60 ns, 40 ns after
# the edge.
set en {($t < 20e-9 ? 0.0 : 1.8)}
set below {$t < 20e-9 ? 0.0 : 16e-6 * (1 - exp(-($t - 20e-9) / 10e-9))}
set ready {($t < 60e-9 ? 0.0 : 1.8)}
set header {time v(en) i(viu) v(ready)}

proc figure {name output} {
    if {![regexp "$name = (\[-0-9.\]+)" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

test settle-1 {settling from below} -body {
    set path [sampled st1.txt $header 0 500e-9 0.1e-9 [list $en $below $ready]]
    set value [figure settle_ns [script settle $path]]
    expr {$value > 29.6 && $value < 30.3}
} -result 1

test settle-2 {settling from above, with a 20 ns time constant} -body {
    set above {$t < 20e-9 ? 0.0 : 16e-6 * (1 + exp(-($t - 20e-9) / 20e-9))}
    set path [sampled st2.txt $header 0 500e-9 0.1e-9 [list $en $above $ready]]
    set value [figure settle_ns [script settle $path]]
    expr {$value > 59.5 && $value < 60.4}
} -result 1

test settle-3 {the 10 % time, READY time and final current} -body {
    set path [sampled st3.txt $header 0 500e-9 0.1e-9 [list $en $below $ready]]
    set output [script settle $path]
    list [format %.2f [figure within_10pc_ns $output]] [format %.2f [figure ready_ns $output]] \
        [format %.2f [figure final_ua $output]]
} -result {23.08 40.00 16.00}

test settle-4 {the last enable edge counts, after a short low pulse} -body {
    set pulse {($t < 20e-9 || ($t >= 60e-9 && $t < 100e-9) ? 0.0 : 1.8)}
    set late {$t < 100e-9 ? 0.0 : 16e-6 * (1 - exp(-($t - 100e-9) / 10e-9))}
    set path [sampled st4.txt $header 0 600e-9 0.1e-9 [list $pulse $late {($t < 150e-9 ? 0.0 : 1.8)}]]
    set value [figure settle_ns [script settle $path]]
    expr {$value > 29.6 && $value < 30.3}
} -result 1

test settle-5 {a late dip moves the settle time past it} -body {
    set dip {$t < 20e-9 ? 0.0 : 16e-6 * (1 - exp(-($t - 20e-9) / 10e-9)) * ($t > 150e-9 && $t < 160e-9 ? 0.8 : 1)}
    set path [sampled st5.txt $header 0 500e-9 0.1e-9 [list $en $dip $ready]]
    set value [figure settle_ns [script settle $path]]
    expr {$value > 139.8 && $value < 140.3}
} -result 1

test settle-6 {an enable that only falls is refused} -body {
    set path [sampled st6.txt $header 0 500e-9 0.1e-9 [list {($t < 20e-9 ? 1.8 : 0.0)} $below $ready]]
    script settle $path
} -returnCodes error -match glob -result {*never rises*}

test settle-7 {a current that never settles is refused} -body {
    set ringing {$t < 20e-9 ? 0.0 : 16e-6 * (1 + 0.3 * sin(2 * acos(-1) * $t / 70e-9))}
    set path [sampled st7.txt $header 0 500e-9 0.1e-9 [list $en $ringing $ready]]
    script settle $path
} -returnCodes error -match glob -result {*still moves*}

test settle-8 {a slow rise that the record cuts short is refused} -body {
    set slow {$t < 20e-9 ? 0.0 : 16e-6 * (1 - exp(-($t - 20e-9) / 200e-9))}
    set path [sampled st8.txt $header 0 500e-9 0.1e-9 [list $en $slow $ready]]
    script settle $path
} -returnCodes error -match glob -result {*still moves*}

test settle-9 {no current is refused} -body {
    set path [sampled st9.txt $header 0 500e-9 0.1e-9 [list $en 0.0 $ready]]
    script settle $path
} -returnCodes error -match glob -result {*no current*}

test settle-10 {a READY that never rises is refused} -body {
    set path [sampled st10.txt $header 0 500e-9 0.1e-9 [list $en $below 0.0]]
    script settle $path
} -returnCodes error -match glob -result {*never rises after the enable edge*}

test settle-11 {a missing file fails} -body {
    script settle [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no such file*}

test settle-12 {a garbled file fails} -body {
    set path [table_file st12.txt $header {{0 0 0 0} {1e-9 0 x1e-6 0} {2e-9 1.8 1e-6 0}}]
    script settle $path
} -returnCodes error -match glob -result {*is not a number*}

test settle-13 {a short row fails} -body {
    set path [table_file st13.txt $header {{0 0 0 0} {1e-9 0 1e-6} {2e-9 1.8 1e-6 0}}]
    script settle $path
} -returnCodes error -match glob -result {*fields under*}

test settle-14 {a missing vector fails} -body {
    set path [sampled st14.txt {time v(en) i(vdd) v(ready)} 0 500e-9 0.1e-9 [list $en $below $ready]]
    script settle $path
} -returnCodes error -match glob -result {*no vector 'i(viu)'*}

cleanupTests
