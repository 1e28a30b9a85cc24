package require tcltest 2.5
namespace import -force tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts logic.tcl]
set cases  [file join $root tests cases logic]

# Exit status and output of the logic script reading one simulation log
proc logic_count {name log} {
  set status [catch {exec [info nameofexecutable] $::script -count $name [file join $::cases $log] 2>@1} output]
  if {$status} {
    set output [lindex [split $output \n] 0]
  }
  return [list $status $output]
}

test logic-1 {a bench with two failed checks} -body {
  logic_count failures run_failures.log
} -result {0 2}

test logic-2 {a clean bench, with a blank line after its count} -body {
  logic_count failures run_pass.log
} -result {0 0}

test logic-3 {the reset test's count} -body {
  logic_count unknown_outputs run_unknown.log
} -result {0 4}

test logic-4 {a run stopped by the watchdog fails} -body {
  lindex [logic_count failures run_watchdog.log] 0
} -result 1

test logic-5 {a run that prints its count twice fails} -body {
  logic_count failures run_twice.log
} -result {1 {logic.tcl: the run printed failures 2 times}}

test logic-6 {a count that is not a number fails} -body {
  lindex [logic_count failures run_garbled.log] 0
} -result 1

test logic-7 {a line after the count fails} -body {
  lindex [logic_count failures run_stopped.log] 0
} -result 1

test logic-8 {an empty log fails} -body {
  logic_count failures run_empty.log
} -result {1 {logic.tcl: the run printed nothing}}

test logic-9 {a count of another name fails} -body {
  lindex [logic_count failures run_unknown.log] 0
} -result 1

test logic-10 {a missing log fails} -body {
  lindex [logic_count failures no_such.log] 0
} -result 1

cleanupTests
