package require tcltest
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] .. ..]]
set writer  [file join $root scripts trim_spice.tcl]
set cases   [file join $root tests cases logic]
set scratch [file join $root build logic tests]
file mkdir $scratch

# Runs the writer and returns its exit status, its first message line and the netlist it wrote.
proc write_netlist {name args} {
  set output [file join $::scratch $name.spice]
  file delete -force $output
  set status 0
  if {[catch {exec [info nameofexecutable] $::writer {*}$args \
                  [file join $::cases $name.v] $output 2>@1} message options]} {
    set status [lindex [dict get $options -errorcode] 2]
    set message [lindex [split $message \n] 0]
  }
  set text ""
  if {[file exists $output]} {
    set channel [open $output r]
    set text [read $channel]
    close $channel
  }
  return [list $status [string trim $message] $text]
}

proc with_test_cells {name} {
  return [write_netlist $name -cells [file join $::cases cells.spice]]
}

proc expected {name} {
  set channel [open [file join $::cases $name] r]
  set text [read $channel]
  close $channel
  return $text
}

# KNOWN ANSWERS
test known-answer {escaped names, buses, open outputs and comments} -body {
  lassign [with_test_cells known] status message text
  list $status $message [expr {$text eq [expected known.spice]}]
} -result {0 {} 1}

test kit-pin-order {kit cells keep the pin order of the kit netlist} -body {
  lassign [write_netlist kit] status message text
  list $status [lrange [split $text \n] 2 5]
} -result {0 {{.subckt kit VDDD VSS CLK RST_N D Q ONE} {X_1_ CLK D RST_N VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1} {X_2_ VSS VSS VDDD VDDD ONE _2__LO sky130_fd_sc_hd__conb_1} {.ends kit}}}

test junction-areas {each cell transistor gets W x 0.29 um a side, and only used cells are written} -body {
  lassign [with_test_cells known] status message text
  set lines [split $text \n]
  list $status \
      [lsearch -inline -glob $lines "X0 VGND A Y VNB *"] \
      [lsearch -inline -glob $lines "X4 VPWR a_2# Q VPB *"] \
      [llength [lsearch -all -glob $lines ".subckt test_*"]]
} -result {0 {X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88} {X4 VPWR a_2# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58} 3}

# INPUTS THAT MUST FAIL
test unknown-cell {a cell missing from the library fails} -body {
  lassign [with_test_cells unknown_cell] status message text
  list $status $message $text
} -result {1 {trim_spice: line 4: unknown cell test_xor2} {}}

test garbled-line {a connection list without its comma fails} -body {
  lassign [with_test_cells garbled] status message text
  list $status $message $text
} -result {1 {trim_spice: line 4: expected ',', found '.'} {}}

test stray-character {a character outside Verilog fails} -body {
  lassign [with_test_cells stray] status message text
  list $status $message $text
} -result {1 {trim_spice: line 4: cannot parse '@'} {}}

test unknown-pin {a pin the cell does not have fails} -body {
  lassign [with_test_cells bad_pin] status message text
  list $status $message $text
} -result {1 {trim_spice: line 4: cell test_inv has no pin Z} {}}

test open-input {an unconnected input fails} -body {
  lassign [with_test_cells open_input] status message text
  list $status $message $text
} -result {1 {trim_spice: line 4: input B of _1_ (test_nand2) is not connected} {}}

test name-collision {two nets that map to one node fail} -body {
  lassign [with_test_cells collision] status message text
  list $status $message $text
} -result {1 {trim_spice: 'a_b' and '\a.b' both become node a_b} {}}

test constant-pin {a constant on a pin fails} -body {
  lassign [with_test_cells constant] status message text
  list $status $message $text
} -result {1 {trim_spice: line 4: constant '1'h1' on a pin, map constants to tie cells in synthesis} {}}

test no-width {a cell transistor without a width fails} -body {
  lassign [write_netlist known -cells [file join $cases no_width.spice]] status message text
  list $status $message $text
} -result {1 {trim_spice: cell test_inv: no width on 'X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=150000u'} {}}

test missing-input {a netlist that does not exist fails} -body {
  lassign [with_test_cells nofile] status message text
  list $status [string match "trim_spice: cannot read *nofile.v" $message] $text
} -result {1 1 {}}

test missing-library {a cell library that does not exist fails} -body {
  lassign [write_netlist known -cells [file join $cases nocells.spice]] status message text
  list $status [string match "trim_spice: cannot read *nocells.spice" $message] $text
} -result {1 1 {}}

cleanupTests
