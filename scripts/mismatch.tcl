#!/usr/bin/env tclsh
# Usage: tclsh scripts/mismatch.tcl RUN_FOLDER

source [file join [file dirname [file normalize [info script]]] trim.tcl]

# The trim is held to 4 % of 2.0 mA, inside the specification's 5 %, and the code's
# three sigma to 2 to 29, a code inside the ends where a search raises TRIM_FAIL.
namespace eval mismatch {
    variable low 1.92
    variable high 2.08
    variable first_code 2
    variable last_code 29
}

proc mismatch::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc mismatch::sigma {values} {
    if {[llength $values] < 2} {
        return 0.0
    }
    set mean [mismatch::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# ONE SAMPLE
# A search that ends with TRIM_FAIL has no compare figures, so its code and current
# are read from the pins alone. The untrimmed current is read before the first
# compare, at the middle code with the fast-start switch held: before TRIM_START the
# wake's boost is still decaying through Rb and Cc (2.3 mA at 400 ns, 1.82 mA from
# 1.1 us at ss_cold, sample 1).
proc mismatch::sample {path window} {
    set table [wave::read $path]
    set times [wave::scale $table]
    set stop [lindex $times end]
    set starts [trim::edges $table trim_start rise]
    if {![llength $starts]} {
        wave::fail "$path: TRIM_START never rises"
    }
    set start [lindex $starts 0]
    set compares [lmap t [trim::edges $table latch rise] {expr {$t > $start ? $t : [continue]}}]
    if {![llength $compares]} {
        wave::fail "$path: no compare after TRIM_START"
    }
    set first [lindex $compares 0]
    set sample [dict create \
        untrimmed_ma [expr {1e3 * [wave::mean $times [wave::column $table core] [expr {$first - $window}] $first]}] \
        core_ma [expr {1e3 * [wave::mean $times [wave::column $table core] [expr {$stop - $window}] $stop]}] \
        fail [trim::level $table trim_fail $stop] \
        done [trim::level $table trim_done $stop]]
    set code 0
    foreach bit {0 1 2 3 4} {
        incr code [expr {[trim::level $table code$bit $stop] << $bit}]
    }
    dict set sample code $code
    return $sample
}

# ONE CORNER
proc mismatch::corner {samples} {
    variable low
    variable high
    variable first_code
    variable last_code

    set untrimmed [lmap sample $samples {dict get $sample untrimmed_ma}]
    set trimmed [lmap sample $samples {dict get $sample core_ma}]
    set codes [lmap sample $samples {dict get $sample code}]
    set worst [lindex $trimmed 0]
    foreach value $trimmed {
        if {abs($value - 2.0) > abs($worst - 2.0)} {
            set worst $value
        }
    }
    set code_mean [mismatch::mean $codes]
    set code_sigma [mismatch::sigma $codes]
    return [dict create \
        samples [llength $samples] \
        untrimmed_mean [mismatch::mean $untrimmed] \
        untrimmed_sigma [mismatch::sigma $untrimmed] \
        code_least [tcl::mathfunc::min {*}$codes] \
        code_greatest [tcl::mathfunc::max {*}$codes] \
        code_mean $code_mean \
        code_sigma $code_sigma \
        trimmed_worst $worst \
        trimmed_sigma [mismatch::sigma $trimmed] \
        trim_fail [llength [lsearch -all [lmap sample $samples {dict get $sample fail}] 1]] \
        not_done [llength [lsearch -all [lmap sample $samples {dict get $sample done}] 0]] \
        outside [llength [lmap value $trimmed {expr {$value < $low || $value > $high ? $value : [continue]}}]] \
        range_ok [expr {$code_mean - 3 * $code_sigma >= $first_code && $code_mean + 3 * $code_sigma <= $last_code}]]
}

# RUN FOLDER
# signoff sim writes each sample's record to spec/trim/CORNER_sample_N/trim.txt.
proc mismatch::collect {folder window} {
    set folders [glob -nocomplain -type d -directory [file join $folder spec trim] *_sample_*]
    if {![llength $folders]} {
        wave::fail "$folder: no sample folders under spec/trim"
    }
    set corners [dict create]
    foreach sample_folder [lsort -dictionary $folders] {
        if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $sample_folder] -> corner number]} {
            wave::fail "$sample_folder: not a sample folder"
        }
        dict lappend corners $corner [mismatch::sample [file join $sample_folder trim.txt] $window]
    }
    return $corners
}

proc mismatch::report {corners} {
    variable low
    variable high
    variable first_code
    variable last_code
    set lines [list [format "%-8s %7s %17s %9s %6s %17s %8s %9s %5s" corner samples "untrimmed mA" codes "sigma" "mean -3s .. +3s" "worst mA" "sigma mA" fail]]
    set misses 0
    dict for {corner samples} $corners {
        set figures [mismatch::corner $samples]
        dict with figures {
            lappend lines [format "%-8s %7d %8.4f +- %.4f %4d..%-4d %6.2f %7.2f .. %-7.2f %8.4f %9.4f %5d" \
                $corner $samples $untrimmed_mean $untrimmed_sigma $code_least $code_greatest $code_sigma \
                [expr {$code_mean - 3 * $code_sigma}] [expr {$code_mean + 3 * $code_sigma}] \
                $trimmed_worst $trimmed_sigma $trim_fail]
            if {$outside || $trim_fail || $not_done || !$range_ok} {
                incr misses
                lappend lines "  $corner misses: $outside samples outside $low to $high mA, $trim_fail with TRIM_FAIL, $not_done without TRIM_DONE, code mean +- 3 sigma [expr {$range_ok ? {within} : {outside}}] $first_code to $last_code"
            }
        }
    }
    lappend lines "mismatch: $misses corners miss"
    return [list [join $lines \n] $misses]
}

# A corner that signoff never ran, or ran with fewer samples, is a failed run.
proc mismatch::expect {corners names count} {
    foreach name $names {
        if {![dict exists $corners $name]} {
            wave::fail "no samples of corner $name"
        }
        if {$count ne "" && [llength [dict get $corners $name]] != $count} {
            wave::fail "[llength [dict get $corners $name]] samples of corner $name, not $count"
        }
    }
}

proc mismatch::main {arguments} {
    if {[llength $arguments] % 2 == 0} {
        wave::fail "usage: tclsh scripts/mismatch.tcl RUN_FOLDER ?-window SECONDS? ?-corners LIST? ?-samples COUNT?"
    }
    set options [wave::options {-window 200e-9 -corners {} -samples {}} $arguments ""]
    set corners [mismatch::collect [dict get $options file] [wave::number $options -window]]
    mismatch::expect $corners [split [dict get $options -corners] ,] [dict get $options -samples]
    lassign [mismatch::report $corners] text misses
    puts $text
    if {$misses} {
        exit 1
    }
}

wave::run mismatch {mismatch::main $::argv}
