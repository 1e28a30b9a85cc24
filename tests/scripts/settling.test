package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The code steps from 16 to 24 at 2.0 us. The comparator input follows from 500 mV to
# 510 mV with a 40 ns time constant, the replica drop with 20 ns. LATCH rises at 2.1 us.
# At the rise the input lacks exp(-2.5) of the step, against exp(-4.9) left 196 ns
# after it: (0.0821 - 0.0074) / (1 - 0.0074) = 7.5 %, 7.6 % where the rise is found half
# a step early. The drop lacks (0.00674 - 0.00006) / (1 - 0.00006) = 0.67 %, printed as 0.7 %.
proc settling_record {name {latch 2.1e-6}} {
    sampled $name {time vddd latch input drop_replica code0 code1 code2 code3 code4} 0 2.5e-6 1e-9 [list \
        1.8 \
        "\$t >= $latch && \$t < $latch + 50e-9 ? 1.8 : 0.0" \
        {$t < 2.0e-6 ? 0.500 : 0.510 - 0.010 * exp(-($t - 2.0e-6) / 40e-9)} \
        {$t < 2.0e-6 ? 0.500 : 0.510 - 0.010 * exp(-($t - 2.0e-6) / 20e-9)} \
        0.0 0.0 0.0 {$t >= 2.0e-6 ? 1.8 : 0.0} 1.8]
}

test settling-1 {the share of a step still lacking at the LATCH rise, on the comparator input} -body {
    script settling [settling_record st1.txt]
} -match regexp -result {^code 24 at 2000\.0 ns: step \+0\.0099\d*, 7\.[56] % left at the LATCH rise$}

test settling-2 {a step judged more than 150 ns later is not a decision of the search} -body {
    catch {script settling [settling_record st2.txt 2.2e-6]} output
    set output
} -match glob -result {*no step of the code is judged by a LATCH rise*}

test settling-3 {the replica drop can be judged instead} -body {
    script settling [list [settling_record st3.txt] -vector drop_replica]
} -match regexp -result {^code 24 at 2000\.0 ns: step \+0\.0099\d*, 0\.7 % left at the LATCH rise$}

test settling-4 {a vector that the record lacks fails} -body {
    catch {script settling [list [settling_record st4.txt] -vector core]} output
    set output
} -match glob -result {*no vector 'core'*}

cleanupTests
