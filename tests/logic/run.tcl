#!/usr/bin/env tclsh
# Usage: tclsh tests/logic/run.tcl ?rtl|gate?

proc die {message} {
  puts stderr "run.tcl: $message"
  exit 1
}

set mode [expr {$argc > 0 ? [lindex $argv 0] : "rtl"}]
if {$argc > 1 || $mode ni {rtl gate}} {
  die "usage: tclsh tests/logic/run.tcl ?rtl|gate?"
}

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
file mkdir $build

# SOURCES
# The testbench goes first so that its timescale also covers the RTL.
set bench [file join $root tests logic tb_lna_trim.sv]
set defines {}
if {$mode eq "rtl"} {
  set design [list [file join $root rtl lna_trim.sv]]
} else {
  if {![info exists ::env(PDK_ROOT)]} {
    die "PDK_ROOT is not set"
  }
  set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
  set design [list [file join $build lna_trim.v] \
                  [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]
  set defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
}
foreach source [concat [list $bench] $design] {
  if {![file readable $source]} {
    die "cannot read $source"
  }
}

# COMPILE
set image [file join $build tb_lna_trim_$mode.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 {*}$defines -s tb_lna_trim -o $image $bench {*}$design 2>@1} output]} {
  puts $output
  die "iverilog failed"
}

# SIMULATE
set log [file join $build tb_lna_trim_$mode.log]
set status [catch {exec vvp -n $image 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
puts $output
if {$status} {
  die "vvp failed, see $log"
}

# VERDICT
set lines [lsearch -all -inline -not -exact [split [string trim $output] "\n"] ""]
if {![regexp {^failures = (\d+)$} [lindex $lines end] -> failures]} {
  die "$mode simulation did not reach its end"
}
if {$failures > 0} {
  die "$mode: $failures failed checks"
}
puts "$mode: pass"
