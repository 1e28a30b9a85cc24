#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval wirecap {
    variable scales [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
}

# A SPICE number with its scale suffix, in base units.
proc wirecap::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> number scale]} {
        wave::fail "'$text' is not a capacitance"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# The lines of the first definition of a subcircuit, continuations joined.
proc wirecap::body {path cell} {
    if {![file readable $path]} {
        wave::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $words
        }
    }
    wave::fail "$path holds no complete subcircuit $cell"
}

# Capacitance of each net to every other net, from the capacitors of the cell.
# Devices (X lines, the MIM among them) are not wiring and are left out.
proc wirecap::sum {path cell nets} {
    lassign [wirecap::body $path $cell] ports body
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set seen {}
    foreach words $body {
        if {![string match -nocase c* [lindex $words 0]]} {
            lappend seen {*}[lrange $words 1 end]
            continue
        }
        if {[llength $words] < 4} {
            wave::fail "capacitor '[join $words]' has no value"
        }
        lassign $words name first second text
        lappend seen $first $second
        set farads [wirecap::value $text]
        if {[string equal -nocase $first $second]} continue
        foreach net $nets {
            if {[string equal -nocase $first $net] || [string equal -nocase $second $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }
    foreach net $nets {
        if {[lsearch -nocase $ports $net] < 0 && [lsearch -nocase $seen $net] < 0} {
            wave::fail "$cell has no net $net"
        }
        if {[dict get $totals $net] <= 0} {
            wave::fail "$cell in $path has no wiring capacitance on $net: it is not an extracted netlist"
        }
    }
    return $totals
}

proc wirecap::main {arguments} {
    set options [wave::options [dict create -cell lna_core -nets G] $arguments cells.spice]
    set nets [dict get $options -nets]
    if {![llength $nets]} {
        wave::fail "no net given"
    }
    dict for {net farads} [wirecap::sum [dict get $options file] [dict get $options -cell] $nets] {
        puts [format "%s_wiring_ff = %.2f" [string tolower $net] [expr {$farads * 1e15}]]
    }
}

wave::run wirecap {wirecap::main $::argv}
