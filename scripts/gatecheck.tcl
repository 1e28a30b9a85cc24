#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval gatecheck {}

# The estimate as the layout script printed it, kept as text for its precision.
proc gatecheck::printed {path} {
    set matches [regexp -all -inline -line {^gate M1: (\S+) ohm} [wave::text $path]]
    if {[llength $matches] != 2} {
        wave::fail "$path prints no single estimate of M1's gate resistance"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || $value <= 0} {
        wave::fail "$path prints '$value' for M1's gate resistance"
    }
    return $value
}

proc gatecheck::netlist {path} {
    set matches [regexp -all -inline -line -nocase {^\.param\s+m1_gate_ohm\s*=\s*(\S+)\s*$} [wave::text $path]]
    if {[llength $matches] != 2} {
        wave::fail "$path sets m1_gate_ohm in no single .param line"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        wave::fail "$path sets m1_gate_ohm to '$value'"
    }
    return $value
}

proc gatecheck::main {arguments} {
    if {[llength $arguments] != 2} {
        wave::fail "usage: gatecheck.tcl DRAW_LOG NETLIST"
    }
    lassign $arguments log netlist
    set printed [gatecheck::printed $log]
    set value [gatecheck::netlist $netlist]
    set places [expr {[string first . $printed] < 0 ? 0 : [string length $printed] - [string first . $printed] - 1}]
    if {[format %.${places}f $value] ne $printed} {
        wave::fail "m1_gate_ohm is $value in $netlist, and the layout gives $printed ohm"
    }
    puts "m1_gate_ohm = $printed ohm, as the layout gives"
}

wave::run gatecheck {gatecheck::main $::argv}
