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
    append text "\n\[\[spec\]\]\nname = \"code_range\"\nfigure = \"dac_code.code_fit\"\nmin = 1\nmax = 30\n"
    append text "samples = $samples\nstatistic = \"3sigma\"\n"
    append text "about = \"DC code for 100 uA, mean and three sigma over the mismatch samples, within the DAC's 1 to 30\"\n"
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

proc crossings::main {arguments} {
    variable root
    variable benches
    variable corners
    variable mismatch_corners
    variable samples

    # OPTIONS
    # -j runs, -crossings names (comma-separated, or all), -benches names
    # (comma-separated, or all), -samples count, then the steps (benches,
    # mismatch; both by default).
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
            benches - mismatch {
                lappend steps $option
            }
            default {
                return -code error "unknown option or step '$option' (steps: benches mismatch)"
            }
        }
    }
    if {![llength $steps]} {
        set steps {benches mismatch}
    }

    cd $root
    set folder [file join build crossings]
    file mkdir $folder
    set config [file join $folder lna_crossings.toml]
    set channel [open $config w]
    puts -nonewline $channel [crossings::toml $samples]
    close $channel

    # The locked corners come first in the code's spread; the crossings follow.
    set spread {}
    foreach name $mismatch_corners {
        if {![dict exists $corners $name] || $name in $names} {
            lappend spread $name
        }
    }

    set failed 0
    if {"benches" in $steps} {
        incr failed [crossings::run [file join $folder benches.log] \
            [list $config {*}$benches --corner [join $names ,] -j $jobs --out [file join $folder benches]]]
    }
    if {"mismatch" in $steps} {
        incr failed [crossings::run [file join $folder mismatch.log] \
            [list $config dac_code --corner [join $spread ,] -j $jobs --out [file join $folder mismatch]]]
    }
    if {$failed} {
        return -code error "a signoff sim run failed; see the logs in $folder"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "crossings.tcl"} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
