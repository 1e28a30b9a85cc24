#!/usr/bin/env tclsh
# Usage: tclsh scripts/logic.tcl
#        tclsh scripts/logic.tcl -count NAME LOG

namespace eval logic {}

proc logic::fail {message} {
  return -code error "logic.tcl: $message"
}

# A run must end on exactly one line "NAME = N". A run stopped by its watchdog, by
# $fatal or by a crash ends on some other line.
proc logic::count {text name} {
  set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
  if {![llength $lines]} {
    logic::fail "the run printed nothing"
  }
  set counts [lsearch -all -regexp $lines "^$name ="]
  if {[llength $counts] > 1} {
    logic::fail "the run printed $name [llength $counts] times"
  }
  if {![regexp "^$name = (\\d+)\$" [string trim [lindex $lines end]] -> count]} {
    logic::fail "the run did not end with '$name = N': [lindex $lines end]"
  }
  return [scan $count %d]
}

proc logic::read_file {path} {
  if {![file readable $path]} {
    logic::fail "cannot read $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# SIMULATION
# The gate view is the netlist that make build synthesises for the transistor benches,
# on the kit's functional cell models with a unit delay.
proc logic::simulate {root work bench view} {
  set sources [list [file join $root tests logic $bench.sv] [file join $root model lna_model.sv]]
  set defines {}
  if {$view eq "rtl"} {
    lappend sources [file join $root rtl lna_trim.sv]
  } else {
    set netlist [file join $root build logic lna_trim.v]
    if {![file exists $netlist]} {
      logic::fail "no $netlist (run make build)"
    }
    if {[file mtime $netlist] < [file mtime [file join $root rtl lna_trim.sv]]} {
      logic::fail "$netlist is older than the RTL (run make build)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
      logic::fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    lappend sources $netlist [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
    set defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
  }
  foreach source $sources {
    if {![file readable $source]} {
      logic::fail "cannot read $source"
    }
  }

  set image [file join $work ${bench}_$view.vvp]
  set log [file join $work ${bench}_$view.log]
  file delete -force $image $log
  if {[catch {exec iverilog -g2012 {*}$defines -s $bench -o $image {*}$sources 2>@1} output]} {
    puts stderr $output
    logic::fail "iverilog could not compile $bench on the $view view"
  }
  set status [catch {exec vvp -n $image 2>@1} output]
  set channel [open $log w]
  puts $channel $output
  close $channel
  if {$status} {
    puts stderr $output
    logic::fail "vvp stopped in $bench on the $view view (see $log)"
  }
  return $log
}

proc logic::run {} {
  set root [file normalize [file join [file dirname [info script]] ..]]
  set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
  file mkdir $work

  set totals {failures 0 unknown_outputs 0}
  foreach {bench name} {tb_lna_trim failures tb_lna_trim_reset unknown_outputs} {
    foreach view {rtl gate} {
      set log [logic::simulate $root $work $bench $view]
      set text [logic::read_file $log]
      foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
          puts "$view: $line"
        }
      }
      set count [logic::count $text $name]
      puts "${name}_$view = $count"
      dict incr totals $name $count
    }
  }
  dict for {name count} $totals {
    puts "$name = $count"
  }
}

# MAIN
if {[catch {
  switch -- [lindex $argv 0] {
    -count {
      if {[llength $argv] != 3} {
        logic::fail "usage: tclsh scripts/logic.tcl -count NAME LOG"
      }
      puts [logic::count [logic::read_file [lindex $argv 2]] [lindex $argv 1]]
    }
    "" {
      logic::run
    }
    default {
      logic::fail "usage: tclsh scripts/logic.tcl ?-count NAME LOG?"
    }
  }
} message]} {
  puts stderr $message
  exit 1
}
