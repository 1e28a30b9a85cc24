#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]

namespace eval wake {}

# Time of the last rising enable edge.
proc wake::start {table enable} {
    set times [wave::scale $table]
    set enables [wave::column $table $enable]
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$enables] + [tcl::mathfunc::min {*}$enables])}]
    set edges [wave::crossings $times $enables $level rise]
    if {![llength $edges]} {
        wave::fail "$enable never rises"
    }
    return [lindex $edges end]
}

# Time from the last enable edge until the amplitude at f stays within the band
# (dB) of its final value, the mean of the last ten periods. Ten periods 50 ns
# earlier must agree with it within a tenth of the band, or the record ends
# before the signal has settled.
proc wake::settle {table f band enable output} {
    set times [wave::scale $table]
    set start [wake::start $table $enable]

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

# Mean of each whole period at f from start, as {centre mean} pairs, so that
# the tone's own swing drops out of the current.
proc wake::means {times values f start} {
    set period [expr {1.0 / $f}]
    lassign [wave::period_samples $times $values $f $start] count samples
    set result {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set sum [tcl::mathop::+ {*}[lrange $samples [expr {$cycle * 64}] [expr {$cycle * 64 + 63}]]]
        lappend result [list [expr {$start + ($cycle + 0.5) * $period}] [expr {$sum / 64.0}]]
    }
    return $result
}

# CORE CURRENT
# The final current is the mean of the last ten periods and must lie within
# the limit of the DC operating point's current, or the record is too short.
# The error from 300 ns on and at the one-shot's end (the fall of FS) are in
# percent of the final current, and the peak is the highest period mean.
proc wake::core {table f enable current switch dc limit} {
    set times [wave::scale $table]
    set start [wake::start $table $enable]
    set means [wake::means $times [wave::column $table $current] $f $start]
    if {[llength $means] < 20} {
        wave::fail "only [llength $means] periods after the enable edge"
    }
    set final [wake::average [lrange $means end-9 end]]
    if {$final <= 0} {
        wave::fail "no current on $current"
    }
    if {abs($final / $dc - 1) > $limit} {
        wave::fail [format "%s ends at %.4f mA against %.4f mA at DC: the record is too short" \
            $current [expr {$final * 1e3}] [expr {$dc * 1e3}]]
    }

    set late [expr {$start + 300e-9}]
    if {$late > [lindex $means end 0]} {
        wave::fail "the record ends before 300 ns after the enable edge"
    }
    set error 0.0
    set peak 0.0
    foreach mean $means {
        lassign $mean centre value
        set peak [expr {max($peak, $value)}]
        if {$centre >= $late} {
            set error [expr {max($error, abs($value / $final - 1))}]
        }
    }

    set switches [wave::column $table $switch]
    set level [expr {0.5 * [tcl::mathfunc::max {*}[wave::column $table $enable]]}]
    set falls [lmap t [wave::crossings $times $switches $level fall] {
        if {$t <= $start} continue
        set t
    }]
    if {![llength $falls]} {
        wave::fail "$switch never falls after the enable edge"
    }
    set centres [lmap mean $means {lindex $mean 0}]
    set values [lmap mean $means {lindex $mean 1}]
    set at_end [wave::at $centres $values [lindex $falls end]]

    return [list [expr {100 * $error}] $peak [expr {100 * abs($at_end / $final - 1)}] $final]
}

# The DC file holds one line, "dc_core_ma = value".
proc wake::dc {path} {
    set text [wave::text $path]
    if {![regexp -nocase {dc_core_ma\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]
            || $value <= 0} {
        wave::fail "$path: no dc_core_ma"
    }
    return [expr {$value * 1e-3}]
}

# Each case is read from its own file, and the worse of the two is each plain
# figure.
proc wake::main {arguments} {
    set options [wave::options {-f 900e6 -band 1.0 -limit 0.005 -enable v(en) -output v(rfout) -source v(src)
        -current core -switch v(xdut.xanalog.fs) -pulse {} -dc {}} \
        $arguments wake_settled.txt]
    set folder [file dirname [dict get $options file]]
    set files [dict create settled [dict get $options file] pulse [dict get $options -pulse]]
    if {[dict get $files pulse] eq ""} {
        dict set files pulse [file join $folder wake_pulse.txt]
    }
    set dc_file [dict get $options -dc]
    if {$dc_file eq ""} {
        set dc_file [file join $folder wake_dc.txt]
    }
    set dc [wake::dc $dc_file]
    set f [wave::number $options -f]
    set period [expr {1.0 / $f}]

    set figures [dict create]
    foreach case {settled pulse} {
        set table [wave::read [dict get $files $case]]
        lassign [wake::settle $table $f [wave::number $options -band] \
            [dict get $options -enable] [dict get $options -output]] settle final
        set times [wave::scale $table]
        set source [wave::tone $times [wave::column $table [dict get $options -source]] $f \
            [expr {[lindex $times end] - 10 * $period}] [lindex $times end]]
        set gain [expr {20 * log10($final / $source)}]
        lassign [wake::core $table $f [dict get $options -enable] [dict get $options -current] \
            [dict get $options -switch] $dc [wave::number $options -limit]] error peak end current
        puts [format "settle_%s_ns = %.2f" $case [expr {$settle * 1e9}]]
        puts [format "gain_%s_db = %.3f" $case $gain]
        puts [format "core_error_300_%s_pct = %.3f" $case $error]
        puts [format "core_peak_%s_ma = %.4f" $case [expr {$peak * 1e3}]]
        puts [format "core_error_end_%s_pct = %.3f" $case $end]
        puts [format "core_final_%s_ma = %.4f" $case [expr {$current * 1e3}]]
        dict lappend figures settle $settle
        dict lappend figures gain $gain
        dict lappend figures error $error
        dict lappend figures peak $peak
        dict lappend figures end $end
    }
    puts [format "settle_ns = %.2f" [expr {[tcl::mathfunc::max {*}[dict get $figures settle]] * 1e9}]]
    puts [format "wake_gain_db = %.3f" [tcl::mathfunc::min {*}[dict get $figures gain]]]
    puts [format "core_error_300_pct = %.3f" [tcl::mathfunc::max {*}[dict get $figures error]]]
    puts [format "core_peak_ma = %.4f" [expr {[tcl::mathfunc::max {*}[dict get $figures peak]] * 1e3}]]
    puts [format "core_error_end_pct = %.3f" [tcl::mathfunc::max {*}[dict get $figures end]]]
    puts [format "core_dc_ma = %.4f" [expr {$dc * 1e3}]]
}

wave::run wake {wake::main $::argv}
