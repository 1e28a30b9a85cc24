#!/usr/bin/env tclsh
# Usage: tclsh tests/commands/run.tcl ?-after? ?-jobs N? ?README?

proc die {message} {
  puts stderr "commands: $message"
  exit 1
}

# STAGES
# make datasheet reads the last sign-off run, so make test runs it with -after once
# the sign-off runs have ended, and the first stage leaves it to that one. -jobs
# bounds the commands that run at a time (default: all of them).
set readers {datasheet}
set after 0
set jobs 0
set arguments {}
for {set index 0} {$index < [llength $argv]} {incr index} {
  set argument [lindex $argv $index]
  switch -- $argument {
    -after {
      set after 1
    }
    -jobs {
      set jobs [lindex $argv [incr index]]
      if {![string is integer -strict $jobs] || $jobs < 1} {
        die "-jobs takes a count of at least 1, not '$jobs'"
      }
    }
    default {
      lappend arguments $argument
    }
  }
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
set readme [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root README.md]}]
if {[llength $arguments] > 1} {
  die "usage: tclsh tests/commands/run.tcl ?-after? ?-jobs N? ?README?"
}
if {[catch {open $readme} channel]} {
  die "cannot read $readme"
}
set text [read $channel]
close $channel

# COMMANDS
# Every make command in the README's tables, in their order there.
set commands {}
foreach line [split $text \n] {
  if {[regexp {^\|\s*`(make( [^`]*)?)`\s*\|} $line -> command]} {
    lappend commands $command
  }
}
if {![llength $commands]} {
  die "no make command in $readme"
}

# PENDING PARTS
# A target that is not built yet must stop with a message, and only while
# signoff/pending lists it.
set pending {}
if {[catch {open [file join $root signoff pending]} channel]} {
  die "cannot read signoff/pending"
}
foreach line [split [read $channel] \n] {
  if {[regexp {^(\S+)\s} $line -> key] && [string first : $key] < 0} {
    lappend pending $key
  }
}
close $channel

# NARROWING
# make mismatch and make crossings run for an hour or more at full size, outside CI.
# Here each runs through the same steps at its smallest size, through the narrowing
# variables that the Makefile gives, unless the README's command sets them itself.
set narrowing {
  mismatch {MISMATCH_CORNERS=tt MISMATCH_SAMPLES=2 JOBS=2}
  crossings {CROSSINGS=ff_cold_rhigh CROSSINGS_BENCHES=ac CROSSINGS_SAMPLES=3 JOBS=8}
}

# RUNS
# make build and make layout make what the others read, so they run first, one
# after the other. The rest run side by side, each into its own folder under
# build/. make test is the command that runs this test, so it is not started
# again here.
set logs [file join $root build commands]
file mkdir $logs
cd $root

proc finish {index command status seconds} {
  global failed pending logs
  set log [file join $logs $index.log]
  set channel [open $log]
  set output [read $channel]
  close $channel
  set target [lindex $command 1]
  if {!$status} {
    puts "commands: $command passed in $seconds s"
  } elseif {$target in $pending && [string match "*not built yet*" $output]} {
    puts "commands: $command stops as not built yet, listed in signoff/pending as $target"
  } else {
    puts "commands: $command FAILED after $seconds s (log build/commands/$index.log)"
    puts [join [lrange [split [string trimright $output] \n] end-15 end] \n]
    incr failed
  }
}

proc started {index command channel log start} {
  global running
  puts -nonewline $log [read $channel]
  if {![eof $channel]} {
    return
  }
  close $log
  fconfigure $channel -blocking 1
  set status [catch {close $channel}]
  finish $index $command $status [expr {([clock milliseconds] - $start) / 1000}]
  incr running -1
}

set failed 0
set running 0
set index 0
set later {}
set tried 0
foreach command $commands {
  incr index
  set target [lindex $command 1]
  if {$command eq "make test"} {
    if {!$after} {
      puts "commands: $command runs this test"
    }
    continue
  }
  if {($target in $readers) != $after} {
    if {!$after} {
      puts "commands: $command reads the sign-off run, so it runs after it (-after)"
    }
    continue
  }
  incr tried
  if {[dict exists $narrowing $target] && ![string match *=* $command]} {
    set command "$command [dict get $narrowing $target]"
    if {$jobs > 0 && [regexp {JOBS=(\d+)} $command -> count] && $count > $jobs} {
      regsub {JOBS=\d+} $command JOBS=$jobs command
    }
    puts "commands: narrowed to $command"
  }
  if {$target in {build layout}} {
    set start [clock milliseconds]
    set status [catch {exec {*}$command >& [file join $logs $index.log]}]
    finish $index $command $status [expr {([clock milliseconds] - $start) / 1000}]
  } else {
    lappend later $index $command
  }
}
proc start {index command} {
  global logs running
  set log [open [file join $logs $index.log] w]
  set channel [open "|$command 2>@1" r]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list started $index $command $channel $log [clock milliseconds]]
  incr running
}

foreach {index command} $later {
  if {$jobs > 0} {
    while {$running >= $jobs} {
      vwait running
    }
  }
  start $index $command
}
while {$running > 0} {
  vwait running
}
if {$after && !$tried} {
  die "no command that reads the sign-off run in $readme"
}
puts "commands: $tried commands, $failed failed"
exit [expr {$failed > 0}]
