package require tcltest 2.5
namespace import -force tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts flow.tcl]
set cases  [file join $root tests cases flow]

# Exit status and output of the flow script on one case file
proc flow_read {option name} {
  set status [catch {exec [info nameofexecutable] $::script $option [file join $::cases $name] 2>@1} output]
  if {$status} {
    set output [lindex [split $output \n] 0]
  }
  return [list $status $output]
}

# ROUTE LOG

test flow-route-1 {the last pass of the router and of the antenna check count} -body {
  flow_read -route route_clean.log
} -result [list 0 "drc_violations = 0\nantenna_violations = 0\nviolations = 0"]

test flow-route-2 {violations left after the last pass add up, not the first pass} -body {
  flow_read -route route_violations.log
} -result [list 0 "drc_violations = 3\nantenna_violations = 2\nviolations = 5"]

test flow-route-3 {a log without the antenna check fails} -body {
  flow_read -route route_no_antenna.log
} -result [list 1 "flow.tcl: the route log has no antenna count"]

test flow-route-4 {a log without a routing count fails} -body {
  flow_read -route route_no_drc.log
} -result [list 1 "flow.tcl: the route log has no detailed routing count"]

test flow-route-5 {a garbled last count fails and is not replaced by an earlier one} -body {
  lindex [flow_read -route route_garbled.log] 0
} -result 1

test flow-route-6 {a missing log fails} -body {
  flow_read -route no_such.log
} -result [list 1 "flow.tcl: cannot read [file join $cases no_such.log]"]

# SLACK REPORT

test flow-slack-1 {worst setup at the slow corner, worst hold at the fast corner} -body {
  flow_read -slack slack_slow_setup.rpt
} -result [list 0 [join {
  "setup_slack_slow_ns = 5.5962" "setup_slack_fast_ns = 8.4257" "setup_slack_ns = 5.5962"
  "hold_slack_slow_ns = 0.9847" "hold_slack_fast_ns = 0.1861" "hold_slack_ns = 0.1861"} \n]]

test flow-slack-2 {the other order of corners and groups, with a negative hold slack} -body {
  flow_read -slack slack_fast_setup.rpt
} -result [list 0 [join {
  "setup_slack_slow_ns = 5.5962" "setup_slack_fast_ns = 2.5000" "setup_slack_ns = 2.5000"
  "hold_slack_slow_ns = -0.1250" "hold_slack_fast_ns = 0.4500" "hold_slack_ns = -0.1250"} \n]]

test flow-slack-3 {a corner without its hold section fails} -body {
  flow_read -slack slack_no_fast_hold.rpt
} -result [list 1 "flow.tcl: no hold slack at the fast corner"]

test flow-slack-4 {a section with no paths fails} -body {
  flow_read -slack slack_no_paths.rpt
} -result [list 1 "flow.tcl: unexpected line in the slack report: No paths found."]

test flow-slack-5 {a slack that is not a number fails} -body {
  lindex [flow_read -slack slack_garbled.rpt] 0
} -result 1

test flow-slack-6 {a missing report fails} -body {
  lindex [flow_read -slack no_such.rpt] 0
} -result 1

cleanupTests
