namespace eval wave {}

proc wave::fail {message} {
    return -code error -errorcode {WAVE FAIL} $message
}

# READING

proc wave::text {path} {
    if {![file readable $path]} {
        wave::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The decks set wr_singlescale and wr_vecnames, so a file is one line of vector
# names and then one row of numbers a point.
proc wave::read {path} {
    set text [wave::text $path]

    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        wave::fail "$path: fewer than two points"
    }
    set names [lmap name [lindex $lines 0] {string tolower $name}]
    if {[llength $names] < 2} {
        wave::fail "$path: the header names fewer than two vectors"
    }

    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            wave::fail "$path line $number: [llength $line] fields under [llength $names] names"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                wave::fail "$path line $number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }

    set scale [lindex $columns 0]
    set previous [lindex $scale 0]
    foreach x [lrange $scale 1 end] {
        if {$x <= $previous} {
            wave::fail "$path: the scale ([lindex $names 0]) does not rise at $x"
        }
        set previous $x
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc wave::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        wave::fail "no vector '$name' among [dict keys $table]"
    }
    return [dict get $table $name]
}

proc wave::scale {table} {
    return [lindex [dict values $table] 0]
}

# TIME AND LEVELS

# Times at which a signal crosses a level in the given direction (rise or fall),
# by linear interpolation between points.
proc wave::crossings {times values level direction} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$t0 + double($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Value at time t, by linear interpolation.
proc wave::at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        wave::fail "time $t is outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t <= $t1} {
            return [expr {$v0 + double($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

# Values on a uniform grid, start + (index + offset) * step, in one pass.
proc wave::resample {times values start step count {offset 0.0}} {
    set last [expr {$start + ($count - 1 + $offset) * $step}]
    if {$start < [lindex $times 0] || $last > [lindex $times end]} {
        wave::fail "window $start to $last is outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set result {}
    set index 1
    set size [llength $times]
    for {set point 0} {$point < $count} {incr point} {
        set t [expr {$start + ($point + $offset) * $step}]
        while {$index < $size - 1 && [lindex $times $index] < $t} {
            incr index
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        lappend result [expr {$v0 + double($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Time average over [start, stop], on 2000 uniform points.
proc wave::mean {times values start stop} {
    if {$stop <= $start} {
        wave::fail "an empty window ($start to $stop)"
    }
    set count 2000
    set samples [wave::resample $times $values $start [expr {double($stop - $start) / $count}] $count 0.5]
    return [expr {[tcl::mathop::+ {*}$samples] / $count}]
}

# TONES

# Amplitude of the component at frequency f over [start, stop], from the
# correlation with a cosine and a sine. The window should hold whole periods.
# Points are resampled on a uniform grid of 64 points a period, because the
# simulator's own steps are uneven.
proc wave::tone {times values f start stop} {
    set periods [expr {($stop - $start) * $f}]
    if {$periods < 0.999} {
        wave::fail "a window of [format %.3g $periods] periods at $f Hz"
    }
    set count [expr {int(round($periods * 64))}]
    set step [expr {double($stop - $start) / $count}]
    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach v [wave::resample $times $values $start $step $count 0.5] {
        set t [expr {$start + ($index + 0.5) * $step}]
        set real [expr {$real + $v * cos(2 * $pi * $f * $t)}]
        set imaginary [expr {$imaginary + $v * sin(2 * $pi * $f * $t)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Every whole period at frequency f from start to the end of the record, 64
# samples each at the middle of their slots, as {count samples}.
proc wave::period_samples {times values f start} {
    set period [expr {1.0 / $f}]
    set count [expr {int(floor(([lindex $times end] - $start) / $period))}]
    if {$count < 1} {
        wave::fail "no whole period of $f Hz after $start"
    }
    return [list $count [wave::resample $times $values $start [expr {$period / 64}] [expr {$count * 64}] 0.5]]
}

# Amplitude of each whole period at frequency f from start to the end of the
# record, as a list of {end-of-period amplitude} pairs.
proc wave::periods {times values f start} {
    set period [expr {1.0 / $f}]
    lassign [wave::period_samples $times $values $f $start] count samples
    set pi [expr {acos(-1.0)}]
    set cosines [set sines {}]
    for {set index 0} {$index < 64} {incr index} {
        lappend cosines [expr {cos(2 * $pi * ($index + 0.5) / 64)}]
        lappend sines [expr {sin(2 * $pi * ($index + 0.5) / 64)}]
    }
    set result {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set real 0.0
        set imaginary 0.0
        foreach v [lrange $samples [expr {$cycle * 64}] [expr {$cycle * 64 + 63}]] c $cosines s $sines {
            set real [expr {$real + $v * $c}]
            set imaginary [expr {$imaginary + $v * $s}]
        }
        lappend result [list [expr {$start + ($cycle + 1) * $period}] [expr {hypot($real, $imaginary) / 32.0}]]
    }
    return $result
}

# OPTIONS

# Command-line options over defaults. A first lone word is the data file, which
# otherwise is the named file in SIGNOFF_DIR, where signoff runs the deck.
proc wave::options {defaults arguments file} {
    set options [dict create file ""]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        dict set options file [file join $::env(SIGNOFF_DIR) $file]
    }
    if {[llength $arguments] % 2} {
        dict set options file [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    }
    set options [dict merge $options $defaults]
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            wave::fail "unknown option $key (known: [dict keys $defaults])"
        }
        dict set options $key $value
    }
    if {[dict get $options file] eq ""} {
        wave::fail "no data file given and SIGNOFF_DIR unset"
    }
    return $options
}

proc wave::number {options key} {
    set value [dict get $options $key]
    if {![string is double -strict $value]} {
        wave::fail "$key needs a number, not '$value'"
    }
    return $value
}

# Runs a script's main when the script is the program, and turns an error into
# a message and exit status 1.
proc wave::run {name body} {
    if {[info exists ::argv0] && [file tail $::argv0] eq "$name.tcl"} {
        if {[catch {uplevel #0 $body} message]} {
            puts stderr "$name: $message"
            exit 1
        }
    }
}
