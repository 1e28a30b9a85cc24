#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {}

# Time from the last rising enable edge until the current stays within the
# band of its final value, the mean of the last stretch. The stretch before it
# must agree within a tenth of the band, or the record ends too early.
proc settle::settle {table band stretch enable current} {
    set times [wave::scale $table]
    set enables [wave::column $table $enable]
    set currents [wave::column $table $current]
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$enables] + [tcl::mathfunc::min {*}$enables])}]
    set edges [wave::crossings $times $enables $level rise]
    if {![llength $edges]} {
        wave::fail "$enable never rises"
    }
    set start [lindex $edges end]

    set end [lindex $times end]
    if {$end - 2 * $stretch <= $start} {
        wave::fail "the record ends [format %.1f [expr {($end - $start) * 1e9}]] ns after the enable edge"
    }
    set final [wave::mean $times $currents [expr {$end - $stretch}] $end]
    set earlier [wave::mean $times $currents [expr {$end - 2 * $stretch}] [expr {$end - $stretch}]]
    if {$final <= 0} {
        wave::fail "no current on $current"
    }
    if {abs($earlier / $final - 1) > 0.1 * $band} {
        wave::fail "$current still moves by [format %.2f [expr {100 * ($earlier / $final - 1)}]] % over its last stretch"
    }

    return [list [settle::entry $times $currents $start $final $band] $start $final]
}

# Time at which the signal last enters the band around final, after start.
proc settle::entry {times values start final band} {
    set low [expr {$final * (1 - $band)}]
    set high [expr {$final * (1 + $band)}]
    set entered $start
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $start && ($v0 < $low || $v0 > $high) && $v1 >= $low && $v1 <= $high} {
            set edge [expr {$v0 < $low ? $low : $high}]
            set entered [expr {max($start, $t0 + double($edge - $v0) * ($t1 - $t0) / ($v1 - $v0))}]
        } elseif {$t1 > $start && ($v1 < $low || $v1 > $high)} {
            set entered $t1
        }
        set t0 $t1
        set v0 $v1
    }
    return $entered
}

proc settle::main {arguments} {
    set options [wave::options {-band 0.05 -ready_band 0.10 -stretch 50e-9 -enable v(en) -current i(viu) -ready v(ready)} \
        $arguments startup.txt]
    set table [wave::read [dict get $options file]]
    set band [wave::number $options -band]
    lassign [settle::settle $table $band [wave::number $options -stretch] \
        [dict get $options -enable] [dict get $options -current]] settled start final

    set times [wave::scale $table]
    set currents [wave::column $table [dict get $options -current]]
    set close [settle::entry $times $currents $start $final [wave::number $options -ready_band]]

    set readies [wave::column $table [dict get $options -ready]]
    set level [expr {0.5 * [tcl::mathfunc::max {*}[wave::column $table [dict get $options -enable]]]}]
    set rises [lmap t [wave::crossings $times $readies $level rise] {
        if {$t < $start} continue
        set t
    }]
    if {![llength $rises]} {
        wave::fail "[dict get $options -ready] never rises after the enable edge"
    }

    puts [format "settle_ns = %.2f" [expr {($settled - $start) * 1e9}]]
    puts [format "within_10pc_ns = %.2f" [expr {($close - $start) * 1e9}]]
    puts [format "ready_ns = %.2f" [expr {([lindex $rises 0] - $start) * 1e9}]]
    puts [format "final_ua = %.3f" [expr {$final * 1e6}]]
}

wave::run settle {settle::main $::argv}
