package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set log "offset M1  place  1:  -56.00 um\nroute S1: 0.0446 ohm effective\ngate M1: 2.039 ohm (poly 0.522, contacts 0.733, straps and bus 0.785)\nLAYOUT WRITTEN\n"

proc netlist {name value} {
    tcltest::makeFile "* top\n.param m1_gate_ohm = $value\n.subckt lna_top A\n.ends\n" $name
}

test gatecheck-1 {the netlist's value equals the printed estimate} -body {
    script gatecheck [list [tcltest::makeFile $log draw1.log] [netlist top1.spice 2.039]]
} -result {m1_gate_ohm = 2.039 ohm, as the layout gives}

test gatecheck-2 {more digits in the netlist pass where they round to the printed estimate} -body {
    script gatecheck [list [tcltest::makeFile $log draw2.log] [netlist top2.spice 2.0392]]
} -result {m1_gate_ohm = 2.039 ohm, as the layout gives}

test gatecheck-3 {a netlist value off by one in the last printed digit fails, above and below} -body {
    set draw [tcltest::makeFile $log draw3.log]
    list [catch {script gatecheck [list $draw [netlist top3a.spice 2.040]]} high] [string match {*is 2.040 *} $high] \
        [catch {script gatecheck [list $draw [netlist top3b.spice 2.038]]} low] [string match {*is 2.038 *} $low]
} -result {1 1 1 1}

test gatecheck-4 {the old estimate of a layout fails} -body {
    script gatecheck [list [tcltest::makeFile $log draw4.log] [netlist top4.spice 1.481]]
} -returnCodes error -match glob -result {*m1_gate_ohm is 1.481*the layout gives 2.039 ohm*}

test gatecheck-5 {a log without the estimate fails} -body {
    script gatecheck [list [tcltest::makeFile "LAYOUT WRITTEN\n" draw5.log] [netlist top5.spice 2.039]]
} -returnCodes error -match glob -result {*prints no single estimate*}

test gatecheck-6 {a garbled estimate fails} -body {
    script gatecheck [list [tcltest::makeFile "gate M1: two ohm\n" draw6.log] [netlist top6.spice 2.039]]
} -returnCodes error -match glob -result {*prints 'two'*}

test gatecheck-7 {a netlist without the parameter, or with it twice, fails} -body {
    set draw [tcltest::makeFile $log draw7.log]
    set none [tcltest::makeFile "* top\n.subckt lna_top A\n.ends\n" top7a.spice]
    set twice [tcltest::makeFile ".param m1_gate_ohm = 2.039\n.param m1_gate_ohm = 2.039\n" top7b.spice]
    list [catch {script gatecheck [list $draw $none]}] [catch {script gatecheck [list $draw $twice]}]
} -result {1 1}

test gatecheck-8 {a missing file fails} -body {
    script gatecheck [list [file join [temporaryDirectory] none.log] [netlist top8.spice 2.039]]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
