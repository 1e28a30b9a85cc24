#!/usr/bin/env tclsh
# Usage: tclsh tests/commands/run.tcl ?README?

proc die {message} {
  puts stderr "commands: $message"
  exit 1
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
set readme [expr {$argc > 0 ? [lindex $argv 0] : [file join $root README.md]}]
if {$argc > 1} {
  die "usage: tclsh tests/commands/run.tcl ?README?"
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

# RUNS
# make test is the command that runs this test, so it is not started again here.
set logs [file join $root build commands]
file mkdir $logs
set failed 0
set index 0
cd $root
foreach command $commands {
  incr index
  if {$command eq "make test"} {
    puts "commands: $command runs this test"
    continue
  }
  set log [file join $logs $index.log]
  set start [clock milliseconds]
  set status [catch {exec {*}$command >& $log} message]
  set seconds [expr {([clock milliseconds] - $start) / 1000}]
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
puts "commands: [llength $commands] commands, $failed failed"
exit [expr {$failed > 0}]
