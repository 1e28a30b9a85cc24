#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval nf {
    variable boltzmann 1.380649e-23
}

# ngspice gives the source resistor its noise at the circuit's temperature, so
# that share is moved to 290 K before dividing: F = (vn^2 - 4k (T - 290) Rs) / 4k 290 Rs.
proc nf::factor {density temperature rs} {
    variable boltzmann
    set kelvin [expr {$temperature + 273.15}]
    set reference [expr {4 * $boltzmann * 290.0 * $rs}]
    set factor [expr {($density ** 2 - 4 * $boltzmann * ($kelvin - 290.0) * $rs) / $reference}]
    if {$factor < 1.0} {
        wave::fail "a noise factor of $factor, below 1, at vn = $density V/rtHz: the source is not the only input noise"
    }
    return $factor
}

# worst figure in dB and its frequency
proc nf::worst {table temperature rs from to} {
    set frequencies [wave::scale $table]
    set densities [wave::column $table inoise_spectrum]
    set worst {}
    foreach f $frequencies density $densities {
        if {$f < $from * 0.999999 || $f > $to * 1.000001} continue
        set figure [expr {10 * log10([nf::factor $density $temperature $rs])}]
        if {$worst eq "" || $figure > [lindex $worst 0]} {
            set worst [list $figure $f]
        }
    }
    if {$worst eq ""} {
        wave::fail "no point between $from and $to Hz"
    }
    if {[lindex $frequencies 0] > $from * 1.000001 || [lindex $frequencies end] < $to * 0.999999} {
        wave::fail "the record ([lindex $frequencies 0] to [lindex $frequencies end] Hz) does not span $from to $to Hz"
    }
    return $worst
}

proc nf::main {arguments} {
    set temperature [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : ""}]
    set options [wave::options [dict create -temp $temperature -rs 50 -from 800e6 -to 1000e6] $arguments noise.txt]
    lassign [nf::worst [wave::read [dict get $options file]] [wave::number $options -temp] \
        [wave::number $options -rs] [wave::number $options -from] [wave::number $options -to]] figure frequency
    puts [format "nf_max_db = %.4f" $figure]
    puts [format "nf_max_mhz = %.1f" [expr {$frequency / 1e6}]]
}

wave::run nf {nf::main $::argv}
