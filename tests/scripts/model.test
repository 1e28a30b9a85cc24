package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts model.tcl]

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

proc nearly {result expected {tolerance 1e-6}} {
    foreach {name value} $expected {
        if {![near [dict get $result $name] $value $tolerance]} {
            return "$name is [dict get $result $name], not $value"
        }
    }
    return ok
}

set pi [expr {acos(-1.0)}]
set frequencies {}
for {set f 750e6} {$f <= 1050e6} {set f [expr {$f + 10e6}]} {
    lappend frequencies $f
}

# LEAST SQUARES

test model-1 {a straight line is fitted exactly} -body {
    set rows [lmap x {0 1 2 3} {list 1.0 $x}]
    lmap c [model::fit $rows {2 5 8 11}] {format %.6f $c}
} -result {2.000000 3.000000}

test model-2 {a fit with fewer points than coefficients fails} -body {
    model::fit {{1.0 2.0 3.0}} {1.0}
} -returnCodes error -match glob -result {*1 points for 3 coefficients*}

# BLOCK FITS

test model-3 {the input network's coefficients come back from its transfer} -body {
    set record [lmap f $frequencies {
        set x [expr {$f / 900e6}]
        set re [expr {1.2 - 1.25 * $x * $x}]
        set im [expr {1.1 * $x - 0.07 * $x ** 3}]
        list $f {*}[model::invert $re $im]
    }]
    nearly [model::input_network $record 900e6] {IN_A0 1.2 IN_A2 -1.25 IN_B1 1.1 IN_B3 -0.07}
} -result ok

test model-4 {the core's gm and its two poles come back} -body {
    set record [lmap f $frequencies {
        set x [expr {$f / 900e6}]
        list $f {*}[model::invert [expr {(1.0 - 0.09 * $x * $x) / 0.03}] [expr {0.34 * $x / 0.03}]]
    }]
    nearly [model::core $record 900e6] {CORE_GM 0.03 CORE_R2 -0.09 CORE_I1 0.34}
} -result ok

test model-5 {a parallel tank's L, C and loss come back from its impedance} -body {
    set record [lmap f $frequencies {
        set x [expr {$f / 900e6}]
        set w [expr {2 * $pi * $f}]
        set g [expr {8e-4 + 3.5e-4 / ($x * $x)}]
        set b [expr {$w * 0.44e-12 - 1.0 / ($w * 51e-9)}]
        list $f {*}[model::invert $g $b]
    }]
    nearly [model::tank $record 900e6] {TANK_G0 8e-4 TANK_G2 3.5e-4 TANK_C_F 0.44e-12 TANK_L_H 51e-9}
} -result ok

test model-6 {an impedance with the wrong sign of reactance is no tank} -body {
    set record [lmap f $frequencies {
        set w [expr {2 * $pi * $f}]
        list $f {*}[model::invert 1e-3 [expr {-$w * 0.44e-12 + 1.0 / ($w * 51e-9)}]]
    }]
    model::tank $record 900e6
} -returnCodes error -match glob -result {*not a parallel LC*}

test model-7 {the core's output admittance comes back} -body {
    set record [lmap f $frequencies {
        set x [expr {$f / 900e6}]
        list $f [expr {-6e-5 + 2.3e-4 * $x * $x}] [expr {2 * $pi * $f * 0.29e-12 - 1.3e-4 * $x ** 3}]
    }]
    nearly [model::output $record 900e6] {OUT_G0 -6e-5 OUT_G2 2.3e-4 OUT_C_F 0.29e-12 OUT_B3 -1.3e-4}
} -result ok

test model-8 {a noise factor of 2 at 290 K is flat} -body {
    set density [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]
    set path [table_file model8.txt {frequency inoise_spectrum} [lmap f {8e8 9e8 1e9} {list $f $density}]]
    set result [model::noise [wave::read $path] 16.85 900e6]
    list [format %.6f [dict get $result NF_F0]] [format %.6f [dict get $result NF_F1]] [format %.6f [dict get $result NF_F2]]
} -result {2.000000 0.000000 0.000000}

test model-9 {a noise factor that rises with frequency gives a positive slope} -body {
    set rows [lmap f {8e8 9e8 1e9} {
        set factor [expr {2.0 + 5.0 * ($f / 9e8 - 1.0)}]
        list $f [expr {sqrt($factor * 4 * 1.380649e-23 * 290 * 50)}]
    }]
    set result [model::noise [wave::read [table_file model9.txt {frequency inoise_spectrum} $rows]] 16.85 900e6]
    list [format %.4f [dict get $result NF_F0]] [format %.4f [dict get $result NF_F1]]
} -result {2.0000 5.0000}

# COMPRESSION

proc cubic {k3 amplitudes} {
    return [lmap a $amplitudes {list $a [expr {20.0 * ($a + 0.75 * $k3 * $a ** 3)}]}]
}

test model-10 {a cubic's third-order term comes back} -body {
    format %.4f [model::compression [cubic -20.0 {0.006 0.035 0.063 0.089}] 3.0]
} -result {-20.0000}

test model-11 {a tone compressed beyond the limit is left out} -body {
    set points [cubic -20.0 {0.006 0.035 0.063 0.089}]
    lappend points {0.126 0.1}
    format %.4f [model::compression $points 3.0]
} -result {-20.0000}

test model-12 {too few tones within the limit fail} -body {
    model::compression [cubic -20.0 {0.006 0.035 0.2 0.25}] 3.0
} -returnCodes error -match glob -result {*1 tones within*}

test model-13 {tones that do not rise from the small-signal one fail} -body {
    model::compression [cubic -20.0 {0.063 0.006 0.035}] 3.0
} -returnCodes error -match glob -result {*must rise*}

# WAKE

# EN rises at 20 ns; the current starts at 100 ns and settles on 2 mA with an
# excess of E and a time constant of 100 ns.
proc wake_record {name excess} {
    set rows {}
    for {set step 0} {$step <= 800} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set en [expr {$t < 20e-9 ? 0.0 : 1.8}]
        set i [expr {$t < 100e-9 ? 0.0 : 2e-3 * (1.0 + $excess * exp(-($t - 100e-9) / 100e-9))}]
        lappend rows [list $t $en $i]
    }
    return [wave::read [table_file $name {time v(en) current} $rows]]
}

test model-14 {a wake from above: delay, excess and time constant} -body {
    set result [model::wake [wake_record model14.txt 0.25] v(en) current 2e-3]
    list [expr {abs([dict get $result WAKE_DELAY_NS] - 80.0) < 0.5}] [expr {abs([dict get $result WAKE_EXCESS] - 0.25) < 0.0025}] \
        [format %.2f [dict get $result WAKE_TAU_NS]]
} -result {1 1 100.00}

test model-15 {a wake from below gives a negative excess} -body {
    set result [model::wake [wake_record model15.txt -0.25] v(en) current 2e-3]
    list [expr {abs([dict get $result WAKE_EXCESS] + 0.25) < 0.0025}] [format %.2f [dict get $result WAKE_TAU_NS]]
} -result {1 100.00}

test model-15b {a wake from above whose record ends in a small step below the final value} -body {
    set rows {}
    for {set step 0} {$step <= 800} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set en [expr {$t < 20e-9 ? 0.0 : 1.8}]
        set i [expr {$t < 100e-9 ? 0.0 : 2e-3 * (1.0 + 0.25 * exp(-($t - 100e-9) / 100e-9))}]
        if {$t > 380e-9} {
            set i [expr {$i - 2e-3 * 0.03}]
        }
        lappend rows [list $t $en $i]
    }
    set result [model::wake [wave::read [table_file model15b.txt {time v(en) current} $rows]] v(en) current 2e-3]
    list [expr {abs([dict get $result WAKE_EXCESS] - 0.25) < 0.0025}] [format %.2f [dict get $result WAKE_TAU_NS]]
} -result {1 100.00}

test model-16 {a current that never starts fails} -body {
    model::wake [wake_record model16.txt 0.25] v(en) current 6e-3
} -returnCodes error -match glob -result {*never reaches half*}

test model-17 {a record without an EN rise fails} -body {
    set path [table_file model17.txt {time v(en) current} {{0 0 0} {1e-9 0 1e-3} {2e-9 0 2e-3}}]
    model::wake [wave::read $path] v(en) current 2e-3
} -returnCodes error -match glob -result {*never rises*}

# COMPARATOR

# LATCH rises at 20, 80 and 140 ns; CMP follows each rise after the given delays (ns)
# to the given levels, starting from a level of its own.
proc decisions {name start levels delays} {
    set rows {}
    for {set step 0} {$step <= 1700} {incr step} {
        set t [expr {($step + 0.5) * 0.1e-9}]
        set latch 0.0
        set cmp $start
        foreach rise {20e-9 80e-9 140e-9} level $levels delay $delays {
            if {$t >= $rise && $t < $rise + 20e-9} {
                set latch 1.8
            }
            if {$t >= $rise + $delay * 1e-9} {
                set cmp [expr {$level * 1.8}]
            }
        }
        lappend rows [list $t $latch $cmp]
    }
    return [wave::read [table_file $name {time v(flatch) v(fcmp)} $rows]]
}

test model-26 {the decision delay is the mean of a rise and a fall} -body {
    format %.2f [model::decide [decisions model26.txt 0.0 {0 1 0} {1.0 2.0 4.0}] v(flatch) v(fcmp) {1 1 2 0}]
} -result {3.00}

test model-27 {the same delays in the other order give the same mean} -body {
    format %.2f [model::decide [decisions model27.txt 0.0 {0 1 0} {1.0 4.0 2.0}] v(flatch) v(fcmp) {1 1 2 0}]
} -result {3.00}

test model-28 {a decision that goes the wrong way fails} -body {
    model::decide [decisions model28.txt 1.0 {1 0 1} {1.0 2.0 2.0}] v(flatch) v(fcmp) {1 1 2 0}
} -returnCodes error -match glob -result {*does not rise once after LATCH rise 1*}

test model-29 {a missing decision fails} -body {
    set path [table_file model29.txt {time v(flatch) v(fcmp)} {{0 0 0} {1e-9 1.8 0} {2e-9 1.8 1.8}}]
    model::decide [wave::read $path] v(flatch) v(fcmp) {1 1 2 0}
} -returnCodes error -match glob -result {*decision 1 is missing*}

# CODE

test model-18 {the fixed part and the step of the DAC, in mA} -body {
    set result [model::code [lmap code {1 6 11 16 21 26 31} {list $code [expr {1.5e-3 + $code * 32e-6}]}]]
    list [format %.4f [dict get $result FIXED_MA]] [format %.4f [dict get $result UNIT_MA]]
} -result {1.5000 0.0320}

test model-19 {a current that falls with the code fails} -body {
    model::code [lmap code {1 16 31} {list $code [expr {2.5e-3 - $code * 32e-6}]}]
} -returnCodes error -match glob -result {*does not rise*}

# READING

test model-20 {fit lines of a log are collected} -body {
    set path [tcltest::makeFile "Note: op\nfit dc_code 14\nfit gm 0.0018 0.029\nfit gm 0.0021 0.032\nfit done\n" model20.log]
    set fits [model::fits $path]
    list [model::one $fits dc_code] [dict get $fits gm]
} -result {14 {{0.0018 0.029} {0.0021 0.032}}}

test model-21 {a log that does not finish fails} -body {
    model::fits [tcltest::makeFile "fit dc_code 14\n" model21.log]
} -returnCodes error -match glob -result {*did not finish*}

test model-22 {an ngspice error fails the log} -body {
    model::fits [tcltest::makeFile "Error: &core: no such variable.\nfit done\n" model22.log]
} -returnCodes error -match glob -result {*no such variable*}

test model-23 {a garbled fit line fails} -body {
    model::fits [tcltest::makeFile "fit core_ma 1.98x\nfit done\n" model23.log]
} -returnCodes error -match glob -result {*holds no number*}

test model-24 {a missing log fails} -body {
    model::fits [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {*no such file*}

test model-25 {a missing fit line fails} -body {
    model::one [dict create done {{}}] sense
} -returnCodes error -match glob -result {*no single 'fit sense' line*}

cleanupTests
