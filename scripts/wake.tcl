#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval wake {}

# Time from the last enable edge until the amplitude at f stays within the band
# (dB) of its final value, the mean of the last ten periods. Ten periods 50 ns
# earlier must agree with it within a tenth of the band, or the record ends
# before the signal has settled.
proc wake::settle {table f band enable output} {
    set times [wave::scale $table]
    set enables [wave::column $table $enable]
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$enables] + [tcl::mathfunc::min {*}$enables])}]
    set edges [wave::crossings $times $enables $level rise]
    if {![llength $edges]} {
        wave::fail "$enable never rises"
    }
    set start [lindex $edges end]

    set periods [wave::periods $times [wave::column $table $output] $f $start]
    set lag [expr {int(ceil(50e-9 * $f))}]
    if {[llength $periods] < $lag + 20} {
        wave::fail "only [llength $periods] periods after the enable edge"
    }
    set final [wake::average [lrange $periods end-9 end]]
    set earlier [wake::average [lrange $periods end-[expr {$lag + 9}] end-$lag]]
    if {$final <= 0 || $earlier <= 0} {
        wave::fail "no signal at $f Hz on $output"
    }
    set drift [expr {20 * log10($final / $earlier)}]
    if {abs($drift) > 0.1 * $band} {
        wave::fail "$output still moves by [format %.2f $drift] dB over its last 50 ns"
    }

    set settled [lindex $periods 0 0]
    foreach period $periods {
        lassign $period end amplitude
        if {$amplitude <= 0 || abs(20 * log10($amplitude / $final)) > $band} {
            set settled $end
        }
    }
    return [list [expr {$settled - $start}] $final]
}

proc wake::average {periods} {
    return [expr {[tcl::mathop::+ {*}[lmap period $periods {lindex $period 1}]] / double([llength $periods])}]
}

# Each case is read from its own file, and the worse settling time is the figure.
proc wake::main {arguments} {
    set options [wave::options {-f 900e6 -band 1.0 -enable v(en) -output v(rfout) -source v(src) -pulse {}} \
        $arguments wake_settled.txt]
    set files [dict create settled [dict get $options file] pulse [dict get $options -pulse]]
    if {[dict get $files pulse] eq ""} {
        dict set files pulse [file join [file dirname [dict get $options file]] wake_pulse.txt]
    }
    set f [wave::number $options -f]
    set period [expr {1.0 / $f}]

    set settles {}
    set gains {}
    foreach case {settled pulse} {
        set table [wave::read [dict get $files $case]]
        lassign [wake::settle $table $f [wave::number $options -band] \
            [dict get $options -enable] [dict get $options -output]] settle final
        set times [wave::scale $table]
        set source [wave::tone $times [wave::column $table [dict get $options -source]] $f \
            [expr {[lindex $times end] - 10 * $period}] [lindex $times end]]
        set gain [expr {20 * log10($final / $source)}]
        puts [format "settle_%s_ns = %.2f" $case [expr {$settle * 1e9}]]
        puts [format "gain_%s_db = %.3f" $case $gain]
        lappend settles $settle
        lappend gains $gain
    }
    puts [format "settle_ns = %.2f" [expr {[tcl::mathfunc::max {*}$settles] * 1e9}]]
    puts [format "wake_gain_db = %.3f" [tcl::mathfunc::min {*}$gains]]
}

wave::run wake {wake::main $::argv}
