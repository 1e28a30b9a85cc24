package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# EN rises at 50 ns; the tone's envelope settles with a 50 ns time constant.
# From below, 1 dB is reached at 50 ns * ln(1 / (1 - 10^(-1/20))) = 110.8 ns;
# from above, at 50 ns * ln(1 / (10^(1/20) - 1)) = 105.0 ns.
set en {($t < 50e-9 ? 0.0 : 1.8)}
set below {0.9 + 0.05 * ($t < 50e-9 ? 0 : 1 - exp(-($t - 50e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
set above {0.9 + 0.05 * ($t < 50e-9 ? 2 : 1 + exp(-($t - 50e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
set source {0.00632 * sin(2 * acos(-1) * 900e6 * $t)}

proc figure {name output} {
    if {![regexp "$name = (\[-0-9.\]+)" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# A short EN-low pulse: high from 50 to 110 ns, low to 150 ns, then high.
set pulse {($t < 50e-9 || ($t >= 110e-9 && $t < 150e-9) ? 0.0 : 1.8)}
set late_below {0.9 + 0.05 * ($t < 150e-9 ? 0 : 1 - exp(-($t - 150e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
set late_above {0.9 + 0.05 * ($t < 150e-9 ? 2 : 1 + exp(-($t - 150e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
set header {time v(en) v(rfout) v(src)}

test wake-1 {the settled case is the slower one} -body {
    set settled [sampled wk1s.txt $header 0 600e-9 20e-12 [list $en $below $source]]
    set pulsed [sampled wk1p.txt $header 0 700e-9 20e-12 [list $pulse $late_above $source]]
    set output [script wake [list $settled -pulse $pulsed]]
    list [expr {[figure settle_settled_ns $output] > 109.0 && [figure settle_settled_ns $output] < 112.5}] \
        [expr {[figure settle_pulse_ns $output] > 103.5 && [figure settle_pulse_ns $output] < 106.5}] \
        [expr {[figure settle_ns $output] == [figure settle_settled_ns $output]}]
} -result {1 1 1}

test wake-2 {the pulse case is the slower one} -body {
    set settled [sampled wk2s.txt $header 0 600e-9 20e-12 [list $en $above $source]]
    set pulsed [sampled wk2p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source]]
    set output [script wake [list $settled -pulse $pulsed]]
    list [expr {[figure settle_settled_ns $output] > 103.5 && [figure settle_settled_ns $output] < 106.5}] \
        [expr {[figure settle_pulse_ns $output] > 109.0 && [figure settle_pulse_ns $output] < 112.5}] \
        [expr {[figure settle_ns $output] == [figure settle_pulse_ns $output]}]
} -result {1 1 1}

test wake-3 {the pulse file is found beside the settled one} -body {
    set settled [sampled wake_settled.txt $header 0 600e-9 20e-12 [list $en $above $source]]
    sampled wake_pulse.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source]
    set value [figure settle_ns [script wake [list $settled]]]
    expr {$value > 109.0 && $value < 112.5}
} -result 1

test wake-4 {a late dip moves the settle time past it} -body {
    set dip {0.9 + 0.05 * ($t < 50e-9 ? 0 : 1 - exp(-($t - 50e-9) / 50e-9)) * ($t > 250e-9 && $t < 260e-9 ? 0.5 : 1) * sin(2 * acos(-1) * 900e6 * $t)}
    set settled [sampled wk4s.txt $header 0 600e-9 20e-12 [list $en $dip $source]]
    set pulsed [sampled wk4p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source]]
    set value [figure settle_ns [script wake [list $settled -pulse $pulsed]]]
    expr {$value > 209.0 && $value < 212.0}
} -result 1

test wake-5 {the gain is the output's amplitude over the source's} -body {
    set settled [sampled wk5s.txt $header 0 600e-9 20e-12 [list $en $below $source]]
    set pulsed [sampled wk5p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source]]
    format %.1f [figure wake_gain_db [script wake [list $settled -pulse $pulsed]]]
} -result 18.0

test wake-6 {an enable that only falls is refused} -body {
    set settled [sampled wk6s.txt $header 0 600e-9 20e-12 [list {($t < 50e-9 ? 1.8 : 0.0)} $below $source]]
    set pulsed [sampled wk6p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source]]
    script wake [list $settled -pulse $pulsed]
} -returnCodes error -match glob -result {*never rises*}

test wake-7 {a record that ends before the tone settles is refused} -body {
    set slow {0.9 + 0.05 * ($t < 150e-9 ? 0 : 1 - exp(-($t - 150e-9) / 500e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
    set settled [sampled wk7s.txt $header 0 600e-9 20e-12 [list $en $below $source]]
    set pulsed [sampled wk7p.txt $header 0 500e-9 20e-12 [list $pulse $slow $source]]
    script wake [list $settled -pulse $pulsed]
} -returnCodes error -match glob -result {*still moves*}

test wake-8 {a missing pulse file fails} -body {
    set settled [sampled wk8s.txt $header 0 600e-9 20e-12 [list $en $below $source]]
    script wake [list $settled -pulse [file join [temporaryDirectory] none.txt]]
} -returnCodes error -match glob -result {*no such file*}

test wake-9 {a missing vector fails} -body {
    set settled [sampled wk9s.txt {time v(en) v(out) v(src)} 0 100e-9 20e-12 [list $en $below $source]]
    set pulsed [sampled wk9p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source]]
    script wake [list $settled -pulse $pulsed]
} -returnCodes error -match glob -result {*no vector 'v(rfout)'*}

test wake-10 {a garbled pulse file fails} -body {
    set settled [sampled wk10s.txt $header 0 600e-9 20e-12 [list $en $below $source]]
    set pulsed [table_file wk10p.txt $header {{0 0 0.9 0} {1e-9 0 x0.9 0} {2e-9 1.8 0.9 0}}]
    script wake [list $settled -pulse $pulsed]
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
