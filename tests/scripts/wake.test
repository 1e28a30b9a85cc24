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

proc settle_of {output} {
    regexp {settle_ns = ([0-9.]+)} $output -> value
    return $value
}

test wake-1 {settling from below} -body {
    set path [sampled wk1.txt {time v(en) v(rfout) v(src)} 0 600e-9 20e-12 [list $en $below $source]]
    set value [settle_of [script wake $path]]
    expr {$value > 109.0 && $value < 112.5}
} -result 1

test wake-2 {settling from above} -body {
    set path [sampled wk2.txt {time v(en) v(rfout) v(src)} 0 600e-9 20e-12 [list $en $above $source]]
    set value [settle_of [script wake $path]]
    expr {$value > 103.5 && $value < 106.5}
} -result 1

test wake-3 {the last enable edge counts, after a short low pulse} -body {
    set pulse {($t < 50e-9 || ($t >= 110e-9 && $t < 150e-9) ? 0.0 : 1.8)}
    set late {0.9 + 0.05 * ($t < 150e-9 ? 0 : 1 - exp(-($t - 150e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
    set path [sampled wk3.txt {time v(en) v(rfout) v(src)} 0 700e-9 20e-12 [list $pulse $late $source]]
    set value [settle_of [script wake $path]]
    expr {$value > 109.0 && $value < 112.5}
} -result 1

test wake-4 {a late dip moves the settle time past it} -body {
    set dip {0.9 + 0.05 * ($t < 50e-9 ? 0 : 1 - exp(-($t - 50e-9) / 50e-9)) * ($t > 250e-9 && $t < 260e-9 ? 0.5 : 1) * sin(2 * acos(-1) * 900e6 * $t)}
    set path [sampled wk4.txt {time v(en) v(rfout) v(src)} 0 600e-9 20e-12 [list $en $dip $source]]
    set value [settle_of [script wake $path]]
    expr {$value > 209.0 && $value < 212.0}
} -result 1

test wake-5 {the gain is the output's amplitude over the source's} -body {
    set path [sampled wk5.txt {time v(en) v(rfout) v(src)} 0 600e-9 20e-12 [list $en $below $source]]
    regexp {wake_gain_db = ([-0-9.]+)} [script wake $path] -> gain
    format %.1f $gain
} -result 18.0

test wake-6 {an enable that only falls is refused} -body {
    set path [sampled wk6.txt {time v(en) v(rfout) v(src)} 0 600e-9 20e-12 [list {($t < 50e-9 ? 1.8 : 0.0)} $below $source]]
    script wake $path
} -returnCodes error -match glob -result {*never rises*}

test wake-7 {a record that ends before the tone settles is refused} -body {
    set slow {0.9 + 0.05 * ($t < 50e-9 ? 0 : 1 - exp(-($t - 50e-9) / 500e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
    set path [sampled wk7.txt {time v(en) v(rfout) v(src)} 0 400e-9 20e-12 [list $en $slow $source]]
    script wake $path
} -returnCodes error -match glob -result {*still moves*}

test wake-8 {a missing file fails} -body {
    script wake [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no such file*}

test wake-9 {a missing vector fails} -body {
    set path [sampled wk9.txt {time v(en) v(out) v(src)} 0 100e-9 20e-12 [list $en $below $source]]
    script wake $path
} -returnCodes error -match glob -result {*no vector 'v(rfout)'*}

cleanupTests
