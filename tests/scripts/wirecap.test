package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases wirecap]

test wirecap-1 {the capacitors on G are summed once each, in the first definition, with any scale and case} -body {
    script wirecap [list [file join $cases extracted.spice] -nets G]
} -result "g_wiring_ff = 13.00"

test wirecap-2 {each net gets its own sum, in the order asked, and a net inside the cell counts} -body {
    list [script wirecap [list [file join $cases extracted.spice] -nets {G d1}]] \
        [script wirecap [list [file join $cases extracted.spice] -nets {d1 G}]]
} -result [list "g_wiring_ff = 13.00\nd1_wiring_ff = 43.50" "d1_wiring_ff = 43.50\ng_wiring_ff = 13.00"]

test wirecap-3 {another cell is read when asked} -body {
    script wirecap [list [file join $cases extracted.spice] -cell other -nets G]
} -result "g_wiring_ff = 1000.00"

test wirecap-4 {a schematic, with no wiring capacitance on G, fails} -body {
    script wirecap [list [file join $cases schematic.spice] -nets G]
} -returnCodes error -match glob -result {*not an extracted netlist*}

test wirecap-5 {a net that the cell lacks fails} -body {
    script wirecap [list [file join $cases extracted.spice] -nets BIAS]
} -returnCodes error -match glob -result {*has no net BIAS*}

test wirecap-6 {a missing file fails} -body {
    script wirecap [list [file join [temporaryDirectory] none.spice]]
} -returnCodes error -match glob -result {*no such file*}

test wirecap-7 {a garbled value fails} -body {
    script wirecap [list [file join $cases garbled.spice]]
} -returnCodes error -match glob -result {*'ten' is not a capacitance*}

test wirecap-8 {a subcircuit with no end fails} -body {
    script wirecap [list [file join $cases unclosed.spice]]
} -returnCodes error -match glob -result {*no complete subcircuit lna_core*}

cleanupTests
