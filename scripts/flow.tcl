#!/usr/bin/env tclsh
# Usage: tclsh scripts/flow.tcl
#        tclsh scripts/flow.tcl -route LOG | -slack REPORT

namespace eval flow {}

proc flow::fail {message} {
  return -code error "flow.tcl: $message"
}

proc flow::read_file {path} {
  if {![file readable $path]} {
    flow::fail "cannot read $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# ROUTING VIOLATIONS
# The detailed router prints its count after every pass, and the antenna check
# runs after the last, so the last line of each kind holds. Every line with the
# message's tag must parse.
proc flow::last_count {text tag pattern what} {
  set count ""
  foreach line [split $text \n] {
    if {[string first "\[INFO $tag\]" $line] < 0} {
      continue
    }
    if {![regexp $pattern $line -> count]} {
      flow::fail "unexpected $what line in the route log: $line"
    }
  }
  if {$count eq ""} {
    flow::fail "the route log has no $what count"
  }
  return $count
}

proc flow::violations {text} {
  set drc [flow::last_count $text DRT-0199 {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "detailed routing"]
  set antenna [flow::last_count $text ANT-0002 {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "antenna"]
  return [dict create drc $drc antenna $antenna]
}

# SLACK
# One section a corner and check, each with one slack a path group, as
# report_checks -format slack_only prints them.
proc flow::slack {text corners} {
  set worst [dict create]
  set section ""
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
      continue
    }
    if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
      set section [list $corner $check]
      if {[dict exists $worst $section]} {
        flow::fail "two sections for $corner $check"
      }
      dict set worst $section ""
      continue
    }
    if {$section eq "" || ![regexp {^(.+?)\s+(-?\d+(\.\d+)?)$} $line -> group value]} {
      flow::fail "unexpected line in the slack report: $line"
    }
    set current [dict get $worst $section]
    if {$current eq "" || $value < $current} {
      dict set worst $section $value
    }
  }

  set result [dict create]
  foreach check {setup hold} {
    set least ""
    foreach corner $corners {
      set section [list $corner $check]
      if {![dict exists $worst $section] || [dict get $worst $section] eq ""} {
        flow::fail "no $check slack at the $corner corner"
      }
      set value [dict get $worst $section]
      dict set result ${check}_$corner $value
      if {$least eq "" || $value < $least} {
        set least $value
      }
    }
    dict set result $check $least
  }
  return $result
}

proc flow::print_slack {slack corners} {
  foreach check {setup hold} {
    foreach corner $corners {
      puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $slack ${check}_$corner]]
    }
    puts [format "%s_slack_ns = %.4f" $check [dict get $slack $check]]
  }
}

proc flow::print_violations {counts} {
  puts "drc_violations = [dict get $counts drc]"
  puts "antenna_violations = [dict get $counts antenna]"
  puts "violations = [expr {[dict get $counts drc] + [dict get $counts antenna]}]"
}

# RUN
proc flow::run {} {
  set root [file normalize [file join [file dirname [info script]] ..]]
  set corners {slow fast}
  set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
  if {![file readable [file join $flow_home Makefile]]} {
    flow::fail "no ORFS Makefile under $flow_home"
  }
  if {![info exists ::env(PDK_ROOT)]} {
    flow::fail "PDK_ROOT is not set"
  }

  # Every run starts from synthesis, so no result of an earlier run is read. Under
  # signoff the flow runs in the bench's own folder, so make flow can run beside it.
  if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) orfs]
  } else {
    set work [file join $root build flow]
  }
  file delete -force $work
  file mkdir $work
  set ::env(TMPDIR) /tmp
  if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
    set ::env(TERM) xterm
  }
  set ::env(FLOW_HOME) $flow_home

  set log [file join $work flow.log]
  set command [list make -C $work -f [file join $flow_home Makefile] \
                   DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish]
  set started [clock milliseconds]
  if {[catch {exec {*}$command > $log 2>@1}]} {
    puts [exec tail -n 20 $log]
    flow::fail "the flow stopped (see $log)"
  }
  set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

  set base [file join $work %s sky130hd lna_trim base]
  set results [format $base results]
  foreach name {6_final.odb 6_final.spef 6_1_fill.sdc} {
    if {![file exists [file join $results $name]]} {
      flow::fail "the flow left no $name"
    }
  }

  # The derates must reach the final timing from the SDC.
  set sdc [flow::read_file [file join $results 6_1_fill.sdc]]
  foreach bound {{-early 0.9500} {-late 1.0500}} {
    if {[string first "set_timing_derate $bound" $sdc] < 0} {
      flow::fail "the final SDC has no set_timing_derate $bound"
    }
  }

  set counts [flow::violations [flow::read_file [file join [format $base logs] 5_2_route.log]]]
  set slack [flow::slack [flow::read_file [file join [format $base reports] 6_corner_slack.rpt]] $corners]
  puts [format "flow_seconds = %.1f" $seconds]
  flow::print_violations $counts
  flow::print_slack $slack $corners
}

# MAIN
if {[catch {
  switch -- [lindex $argv 0] {
    -route {
      flow::print_violations [flow::violations [flow::read_file [lindex $argv 1]]]
    }
    -slack {
      flow::print_slack [flow::slack [flow::read_file [lindex $argv 1]] {slow fast}] {slow fast}
    }
    "" {
      flow::run
    }
    default {
      flow::fail "usage: tclsh scripts/flow.tcl ?-route LOG | -slack REPORT?"
    }
  }
} message]} {
  puts stderr $message
  exit 1
}
