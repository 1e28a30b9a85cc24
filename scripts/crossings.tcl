#!/usr/bin/env tclsh
# The locked corners cannot take more entries, so the crossings go into a
# configuration under build/ that includes signoff/lna.toml. CI never reads it.

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # CROSSINGS OF THE OPERATING RANGE
    # Slow and cold with res and cap high is the locked ss_cold.
    variable corners {
        ss_cold_rlow  {process ss vdd 1.62 temp -40 res low  cap low}
        ff_hot_lowvdd {process ff vdd 1.62 temp 85  res low  cap low}
        ff_cold_rhigh {process ff vdd 1.98 temp -40 res high cap high}
        ff_hot_rhigh  {process ff vdd 1.98 temp 85  res high cap high}
        ss_hot_rlow   {process ss vdd 1.62 temp 85  res low  cap low}
    }

    # SHORTEST BENCH OF EACH BLOCK
    # RF path, lna_ref, lna_dac with the mirror, lna_comp, lna_wake, power-down
    variable benches {ac noise stability startup refloop dac_sweep comp_check wakeup powerdown}

    # The code's spread is taken at the locked corners and at every crossing.
    variable mismatch_corners {tt ss_cold ss_hot ff_hot ss_cold_rlow ff_hot_lowvdd ff_cold_rhigh ff_hot_rhigh ss_hot_rlow}
    variable samples 30
}

proc crossings::toml {samples} {
    variable corners
    set text "include = \"signoff/lna.toml\"\n"
    foreach {name values} $corners {
        dict with values {}
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        append text "res = \"$res\"\ncap = \"$cap\"\nparams = { vddd = $vdd }\n"
    }
    append text "\n\[\[spec\]\]\nname = \"code_range\"\nfigure = \"dac_code.code_fit\"\nmin = 2\nmax = 29\n"
    append text "samples = $samples\nstatistic = \"3sigma\"\n"
    # Three sigma over a handful of samples says little, so a narrowed run only
    # reports the row; from 30 samples on it is judged.
    if {$samples < 30} {
        append text "stretch = true\n"
    }
    append text "about = \"DC code for 100 uA, mean and three sigma over the mismatch samples, within 2 to 29, a code inside the 1 to 30 that a search can end on\"\n"
    append text "\n\[\[spec\]\]\nname = \"start_released\"\nfigure = \"dac_code.start_v\"\nmax = 0.1\nunit = \"V\"\n"
    append text "samples = $samples\n"
    append text "about = \"lna_ref's start-up node S at the DC operating point of every mismatch sample: near 0 V once released\"\n"
    return $text
}

proc crossings::run {log arguments} {
    set channel [open $log w]
    puts $channel "signoff sim [join $arguments]"
    close $channel
    if {[catch {exec signoff sim {*}$arguments |& tee -a $log >@stdout} message]} {
        puts stderr $message
        return 1
    }
    return 0
}

# REPORT
# Reads a finished run (build/crossings) and prints its figures as reStructuredText
# tables: every row of the benches at each crossing, the figures that no row judges,
# and the DC code's spread over the mismatch samples at each corner and crossing.

proc crossings::figures {path names} {
    set figures [dict create]
    if {![file exists $path]} {
        return $figures
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} $line -> name value] && $name in $names
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc crossings::values {path} {
    if {![file exists $path]} {
        return -code error "$path: no such file; the benches step did not finish"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "$path: unknown header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            return -code error "$path: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        dict set values $row $where [list $value $unit $netlist]
    }
    return $values
}

proc crossings::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [list $count $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc crossings::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc crossings::report {folder names spread} {
    variable benches
    set text ""

    # Rows of the specification and the project at each crossing.
    set values [crossings::values [file join $folder benches spec values.csv]]
    set rows {}
    dict for {row wheres} $values {
        set line [list $row]
        set unit ""
        foreach name $names {
            if {[dict exists $wheres $name]} {
                lassign [dict get $wheres $name] value unit netlist
                lappend line $value
            } else {
                lappend line "not run"
            }
        }
        lappend rows [linsert $line 1 $unit]
    }
    append text [crossings::table [list row unit {*}$names] $rows] \n\n

    # Figures that no row judges, from the run logs.
    set extra {
        ac dc_code {DC code for 100 uA, typical devices}
        startup ready_ns {READY after EN, ns}
        wakeup settle_settled_ns {wake from a settled power-down, ns}
        wakeup settle_pulse_ns {wake after the short EN-low pulse, ns}
        comp_check wrong_decisions {wrong decisions of eight at 1 %}
        dac_sweep sweep_code {code nearest 2.0 mA in the DAC sweep}
    }
    set rows {}
    foreach {bench name about} $extra {
        if {$bench ni $benches} {
            continue
        }
        set line [list $about]
        foreach corner $names {
            set figures [crossings::figures [file join $folder benches spec $bench $corner run.log] $name]
            if {![dict size $figures]} {
                set figures [crossings::figures [file join $folder benches spec $bench $corner post.log] $name]
            }
            lappend line [expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}]
        }
        lappend rows $line
    }
    append text [crossings::table [list figure {*}$names] $rows] \n\n

    # The DC code over the mismatch samples, and the operating points that needed
    # more than gmin stepping.
    set rows {}
    foreach corner $spread {
        set codes {}
        set hard 0
        set logs [lsort -dictionary [glob -nocomplain [file join $folder mismatch spec dac_code ${corner}_sample_* run.log]]]
        set starts {}
        foreach log $logs {
            set figures [crossings::figures $log {code_fit start_v}]
            foreach name {code_fit start_v} {
                if {![dict exists $figures $name]} {
                    return -code error "$log: no $name"
                }
            }
            lappend codes [dict get $figures code_fit]
            lappend starts [dict get $figures start_v]
            set channel [open $log]
            set output [read $channel]
            close $channel
            # An ngspice error voids the run, as signoff judges it.
            if {[regexp -line {^\s*Error\M} $output]} {
                return -code error "$log: ngspice reported an error, so the run is void"
            }
            if {[regexp -nocase {source stepping|transient op|gmin stepping failed} $output]} {
                incr hard
            }
        }
        if {![llength $codes]} {
            return -code error "no dac_code samples of $corner under $folder/mismatch"
        }
        lassign [crossings::statistics $codes] count mean sigma least greatest
        lappend rows [list $corner $count [format %.2f $mean] [format %.2f $sigma] \
            [format "%.2f to %.2f" $least $greatest] \
            [format "%.2f to %.2f" [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] $hard \
            [format %.4f [tcl::mathfunc::max {*}$starts]]]
    }
    append text [crossings::table {corner samples mean sigma range {mean -3 to +3 sigma} {runs past gmin stepping} {highest S, V}} $rows] \n
    return $text
}

proc crossings::main {arguments} {
    variable root
    variable benches
    variable corners
    variable mismatch_corners
    variable samples

    # OPTIONS
    # -j runs, -crossings names (comma-separated, or all), -benches names
    # (comma-separated, or all), -samples count, then the steps (benches,
    # mismatch, report; all three by default).
    set jobs 3
    set names [dict keys $corners]
    set steps {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -j {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    return -code error "-j takes a count, not '$jobs'"
                }
            }
            -crossings {
                set arguments [lassign $arguments list]
                if {$list ne "all"} {
                    set names [split $list ,]
                    foreach name $names {
                        if {![dict exists $corners $name]} {
                            return -code error "unknown crossing '$name' (known: [join [dict keys $corners] {, }])"
                        }
                    }
                }
            }
            -benches {
                set arguments [lassign $arguments list]
                if {$list ne "all"} {
                    foreach name [split $list ,] {
                        if {$name ni $benches} {
                            return -code error "unknown bench '$name' (known: [join $benches {, }])"
                        }
                    }
                    set benches [split $list ,]
                }
            }
            -samples {
                set arguments [lassign $arguments samples]
                if {![string is integer -strict $samples] || $samples < 2} {
                    return -code error "-samples takes a count of at least 2, not '$samples'"
                }
            }
            benches - mismatch - report {
                lappend steps $option
            }
            default {
                return -code error "unknown option or step '$option' (steps: benches mismatch report)"
            }
        }
    }
    if {![llength $steps]} {
        set steps {benches mismatch report}
    }

    cd $root
    set folder [file join build crossings]

    # The locked corners come first in the code's spread; the crossings follow.
    set spread {}
    foreach name $mismatch_corners {
        if {![dict exists $corners $name] || $name in $names} {
            lappend spread $name
        }
    }

    file mkdir $folder
    set config [file join $folder lna_crossings.toml]
    set channel [open $config w]
    puts -nonewline $channel [crossings::toml $samples]
    close $channel

    set failed 0
    if {"benches" in $steps} {
        incr failed [crossings::run [file join $folder benches.log] \
            [list $config {*}$benches --corner [join $names ,] -j $jobs --out [file join $folder benches]]]
    }
    if {"mismatch" in $steps} {
        incr failed [crossings::run [file join $folder mismatch.log] \
            [list $config dac_code --corner [join $spread ,] -j $jobs --out [file join $folder mismatch]]]
    }
    # The report is printed even where a row missed, since it records the misses.
    if {"report" in $steps} {
        puts [crossings::report $folder $names $spread]
    }
    if {$failed} {
        return -code error "a signoff sim run failed or a row missed; see the logs in $folder"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "crossings.tcl"} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
