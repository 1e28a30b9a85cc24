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
    if {![regexp "(?n)^$name = (\[-0-9.\]+)$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    expr {abs($value - $expected) <= $tolerance}
}

# A short EN-low pulse: high from 50 to 110 ns, low to 150 ns, then high.
set pulse {($t < 50e-9 || ($t >= 110e-9 && $t < 150e-9) ? 0.0 : 1.8)}
set late_below {0.9 + 0.05 * ($t < 150e-9 ? 0 : 1 - exp(-($t - 150e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
set late_above {0.9 + 0.05 * ($t < 150e-9 ? 2 : 1 + exp(-($t - 150e-9) / 50e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
set header {time v(en) v(rfout) v(src) core v(xdut.xanalog.fs)}

# CORE CURRENT AND SWITCH
# 2 mA with a 0.1 mA ripple at 900 MHz, after EN off by a factor that decays
# with 100 ns. FS is high from 10 to 100 ns after each enable edge.
proc core {edge factor} {
    return "2e-3 * (\$t < $edge ? 0.01 : 1 + $factor * exp(-(\$t - $edge) / 100e-9)) + 0.1e-3 * sin(2 * acos(-1) * 900e6 * \$t)"
}
proc fast_start {edge} {
    return "(\$t > $edge + 10e-9 && \$t < $edge + 100e-9 ? 1.8 : 0.0)"
}
set flat [core 50e-9 0.0]
set late_flat [core 150e-9 0.0]
set fs [fast_start 50e-9]
set late_fs [fast_start 150e-9]

proc dc_file {name value} {
    return [tcltest::makeFile "dc_core_ma = $value\n" $name]
}
set dc [dc_file wake_dc.txt 2.0]

# Error of a record that ends at end, in percent of its final current, taken at
# after seconds past the edge.
proc expected {factor after edge end} {
    set final [expr {1 + $factor * exp(-($end - 10 / 900e6 * 0.5 - $edge) / 100e-9)}]
    return [expr {100 * abs((1 + $factor * exp(-$after / 100e-9)) / $final - 1)}]
}

test wake-1 {the settled case is the slower one} -body {
    set settled [sampled wk1s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [sampled wk1p.txt $header 0 700e-9 20e-12 [list $pulse $late_above $source $late_flat $late_fs]]
    set output [script wake [list $settled -pulse $pulsed -dc $dc]]
    list [expr {[figure settle_settled_ns $output] > 109.0 && [figure settle_settled_ns $output] < 112.5}] \
        [expr {[figure settle_pulse_ns $output] > 103.5 && [figure settle_pulse_ns $output] < 106.5}] \
        [expr {[figure settle_ns $output] == [figure settle_settled_ns $output]}]
} -result {1 1 1}

test wake-2 {the pulse case is the slower one} -body {
    set settled [sampled wk2s.txt $header 0 600e-9 20e-12 [list $en $above $source $flat $fs]]
    set pulsed [sampled wk2p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    set output [script wake [list $settled -pulse $pulsed -dc $dc]]
    list [expr {[figure settle_settled_ns $output] > 103.5 && [figure settle_settled_ns $output] < 106.5}] \
        [expr {[figure settle_pulse_ns $output] > 109.0 && [figure settle_pulse_ns $output] < 112.5}] \
        [expr {[figure settle_ns $output] == [figure settle_pulse_ns $output]}]
} -result {1 1 1}

test wake-3 {the pulse and DC files are found beside the settled one} -body {
    set settled [sampled wake_settled.txt $header 0 600e-9 20e-12 [list $en $above $source $flat $fs]]
    sampled wake_pulse.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]
    set value [figure settle_ns [script wake [list $settled]]]
    expr {$value > 109.0 && $value < 112.5}
} -result 1

test wake-4 {a late dip moves the settle time past it} -body {
    set dip {0.9 + 0.05 * ($t < 50e-9 ? 0 : 1 - exp(-($t - 50e-9) / 50e-9)) * ($t > 250e-9 && $t < 260e-9 ? 0.5 : 1) * sin(2 * acos(-1) * 900e6 * $t)}
    set settled [sampled wk4s.txt $header 0 600e-9 20e-12 [list $en $dip $source $flat $fs]]
    set pulsed [sampled wk4p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    set value [figure settle_ns [script wake [list $settled -pulse $pulsed -dc $dc]]]
    expr {$value > 209.0 && $value < 212.0}
} -result 1

test wake-5 {the gain is the output's amplitude over the source's} -body {
    set settled [sampled wk5s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [sampled wk5p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    format %.1f [figure wake_gain_db [script wake [list $settled -pulse $pulsed -dc $dc]]]
} -result 18.0

test wake-6 {an enable that only falls is refused} -body {
    set settled [sampled wk6s.txt $header 0 600e-9 20e-12 [list {($t < 50e-9 ? 1.8 : 0.0)} $below $source $flat $fs]]
    set pulsed [sampled wk6p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*never rises*}

test wake-7 {a record that ends before the tone settles is refused} -body {
    set slow {0.9 + 0.05 * ($t < 150e-9 ? 0 : 1 - exp(-($t - 150e-9) / 500e-9)) * sin(2 * acos(-1) * 900e6 * $t)}
    set settled [sampled wk7s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [sampled wk7p.txt $header 0 500e-9 20e-12 [list $pulse $slow $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*still moves*}

test wake-8 {a missing pulse file fails} -body {
    set settled [sampled wk8s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    script wake [list $settled -pulse [file join [temporaryDirectory] none.txt] -dc $dc]
} -returnCodes error -match glob -result {*no such file*}

test wake-9 {a missing vector fails} -body {
    set settled [sampled wk9s.txt {time v(en) v(out) v(src)} 0 100e-9 20e-12 [list $en $below $source]]
    set pulsed [sampled wk9p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*no vector 'v(rfout)'*}

test wake-10 {a garbled pulse file fails} -body {
    set settled [sampled wk10s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [table_file wk10p.txt $header {{0 0 0.9 0 0 0} {1e-9 0 x0.9 0 0 0} {2e-9 1.8 0.9 0 0 0}}]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*is not a number*}

# The settled case starts 50 % high and the pulse case 30 % low: errors at
# 300 ns of 2.49 % and 1.49 % of 2 mA, a peak of 3 mA, and at FS's fall 100 ns
# after the edge errors of 18.4 % and 11.0 %. Each figure is held within a few
# percent of its own value, so a factor of 2, a current read at the wrong edge
# or a signed error would miss.
test wake-11 {core current figures, the settled case the worse} -body {
    set settled [sampled wk11s.txt $header 0 700e-9 20e-12 [list $en $below $source [core 50e-9 0.5] $fs]]
    set pulsed [sampled wk11p.txt $header 0 800e-9 20e-12 [list $pulse $late_below $source [core 150e-9 -0.3] $late_fs]]
    set output [script wake [list $settled -pulse $pulsed -dc $dc]]
    set settled_error [expected 0.5 300e-9 50e-9 700e-9]
    set pulse_error [expected -0.3 300e-9 150e-9 800e-9]
    list [near [figure core_error_300_settled_pct $output] $settled_error 0.05] \
        [near [figure core_error_300_pulse_pct $output] $pulse_error 0.04] \
        [near [figure core_error_300_pct $output] $settled_error 0.05] \
        [near [figure core_peak_ma $output] 2.994 0.01] \
        [near [figure core_peak_pulse_ma $output] 2.0 0.01] \
        [near [figure core_error_end_settled_pct $output] [expected 0.5 100e-9 50e-9 700e-9] 0.3] \
        [near [figure core_error_end_pulse_pct $output] [expected -0.3 100e-9 150e-9 800e-9] 0.2] \
        [near [figure core_error_end_pct $output] [expected 0.5 100e-9 50e-9 700e-9] 0.3]
} -result {1 1 1 1 1 1 1 1}

test wake-12 {core current figures, the pulse case the worse} -body {
    set settled [sampled wk12s.txt $header 0 700e-9 20e-12 [list $en $below $source [core 50e-9 -0.3] $fs]]
    set pulsed [sampled wk12p.txt $header 0 800e-9 20e-12 [list $pulse $late_below $source [core 150e-9 0.5] $late_fs]]
    set output [script wake [list $settled -pulse $pulsed -dc $dc]]
    set pulse_error [expected 0.5 300e-9 150e-9 800e-9]
    list [near [figure core_error_300_pct $output] $pulse_error 0.05] \
        [near [figure core_error_300_settled_pct $output] [expected -0.3 300e-9 50e-9 700e-9] 0.04] \
        [near [figure core_peak_ma $output] 2.994 0.01] \
        [near [figure core_error_end_pct $output] [expected 0.5 100e-9 150e-9 800e-9] 0.3]
} -result {1 1 1 1}

test wake-13 {a record whose last current is not the DC one fails} -body {
    set settled [sampled wk13s.txt $header 0 700e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [sampled wk13p.txt $header 0 800e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc [dc_file wk13dc.txt 2.02]]
} -returnCodes error -match glob -result {*against 2.0200 mA at DC*}

test wake-14 {a current still 1 % off at the record's end fails} -body {
    set settled [sampled wk14s.txt $header 0 500e-9 20e-12 [list $en $below $source [core 50e-9 0.5] $fs]]
    set pulsed [sampled wk14p.txt $header 0 800e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*the record is too short*}

test wake-15 {a missing DC file fails} -body {
    set settled [sampled wk15s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [sampled wk15p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc [file join [temporaryDirectory] none.txt]]
} -returnCodes error -match glob -result {*no such file*}

test wake-16 {a garbled DC file fails} -body {
    set settled [sampled wk16s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat $fs]]
    set pulsed [sampled wk16p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc [dc_file wk16dc.txt x2.0]]
} -returnCodes error -match glob -result {*no dc_core_ma*}

test wake-17 {a switch that never falls after the edge fails} -body {
    set settled [sampled wk17s.txt $header 0 600e-9 20e-12 [list $en $below $source $flat {($t < 40e-9 ? 1.8 : 0.0)}]]
    set pulsed [sampled wk17p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*never falls after the enable edge*}

test wake-18 {a record without the core current fails} -body {
    set short {time v(en) v(rfout) v(src) v(xdut.xanalog.fs)}
    set settled [sampled wk18s.txt $short 0 600e-9 20e-12 [list $en $below $source $fs]]
    set pulsed [sampled wk18p.txt $header 0 700e-9 20e-12 [list $pulse $late_below $source $late_flat $late_fs]]
    script wake [list $settled -pulse $pulsed -dc $dc]
} -returnCodes error -match glob -result {*no vector 'core'*}

cleanupTests
