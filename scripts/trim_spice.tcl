#!/usr/bin/env tclsh
# Usage: tclsh scripts/trim_spice.tcl ?-cells CELLS.spice? NETLIST.v OUTPUT.spice

proc die {message} {
  puts stderr "trim_spice: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} channel]} {
    die "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# JUNCTION AREAS
# The kit's cell netlists give their transistors no drain or source area, and ngspice then
# leaves out the junction capacitance. Without it the flops' inner nodes are far too light:
# on transistors the counter then toggled on falling clock edges and lost its carry. Each
# side gets W x 0.29 um, the kit's own estimate for a single-finger device, until the
# cells are extracted.
proc spice_number {text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
  if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
    return ""
  }
  set value [expr {double($mantissa)}]
  if {$suffix ne ""} {
    set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
  }
  return $value
}

proc with_junctions {line cell} {
  if {[regexp -nocase {\m(ad|as|pd|ps)=} $line]} {
    return $line
  }
  if {![regexp -nocase {\mw=(\S+)} $line -> text] || [set width [spice_number $text]] eq "" || $width <= 0} {
    die "cell $cell: no width on '$line'"
  }
  # Widths are in the kit's micrometre units, as W and L are.
  set area [expr {$width * 0.29}]
  set perimeter [expr {2.0 * ($width + 0.29)}]
  return [format "%s ad=%.6g as=%.6g pd=%.6g ps=%.6g" $line $area $area $perimeter $perimeter]
}

# CELL LIBRARY
# Every cell's pin order comes from its subcircuit line. A pin that reaches a MOSFET gate
# is an input and must be connected. Any other pin is an output and may be left open.
proc read_cells {path} {
  set text [string map {"\r" ""} [read_text $path]]
  regsub -all {\n\+} $text " " text
  set cells [dict create]
  set cell ""
  foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
      set cell [lindex $words 1]
      set pins {}
      foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0} break
        lappend pins $word
      }
      dict set cells $cell [dict create pins $pins inputs {} transistors 0 lines [list $line]]
    } elseif {$keyword eq ".ends"} {
      if {$cell ne ""} {
        dict with cells $cell {lappend lines $line}
      }
      set cell ""
    } elseif {$cell ne "" && [string match -nocase x* $keyword]} {
      set nodes {}
      foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend nodes $word
      }
      set model [lindex $nodes end]
      if {[llength $nodes] == 5 && [string match -nocase *fet* $model]} {
        set line [with_junctions $line $cell]
        dict with cells $cell {
          incr transistors
          lappend inputs [lindex $nodes 1]
        }
      }
      dict with cells $cell {lappend lines $line}
    } elseif {$cell ne "" && [string trim $line] ne ""} {
      dict with cells $cell {lappend lines $line}
    }
  }
  if {[dict size $cells] == 0} {
    die "no subcircuits in $path"
  }
  return $cells
}

# VERILOG TOKENS
proc tokenize {text} {
  set patterns {
    space   {\A[ \t\r\n]+}
    comment {\A//[^\n]*}
    block   {\A/\*.*?\*/}
    attr    {\A\(\*.*?\*\)}
    escaped {\A\\[^ \t\r\n]+}
    name    {\A[A-Za-z_][A-Za-z0-9_$]*}
    number  {\A[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?}
    punct   {\A[][(){}.,;:=]}
  }
  set tokens {}
  set line 1
  set position 0
  set length [string length $text]
  while {$position < $length} {
    set rest [string range $text $position end]
    set matched ""
    foreach {kind pattern} $patterns {
      if {[regexp $pattern $rest matched]} break
    }
    if {$matched eq ""} {
      die "line $line: cannot parse '[lindex [split $rest \n] 0]'"
    }
    if {$kind in {name escaped number punct}} {
      lappend tokens [list $kind $matched $line]
    }
    incr line [regexp -all \n $matched]
    incr position [string length $matched]
  }
  return $tokens
}

# PARSER
proc peek {} {
  global tokens cursor
  return [lindex $tokens $cursor 1]
}

proc line_here {} {
  global tokens cursor
  set token [lindex $tokens $cursor]
  if {$token eq ""} {
    return "end of file"
  }
  return "line [lindex $token 2]"
}

proc next_token {{expected ""}} {
  global tokens cursor
  set token [lindex $tokens $cursor]
  if {$token eq ""} {
    die "unexpected end of file"
  }
  if {$expected ne "" && [lindex $token 1] ne $expected} {
    die "[line_here]: expected '$expected', found '[lindex $token 1]'"
  }
  incr cursor
  return [lindex $token 1]
}

proc next_name {} {
  global tokens cursor
  set token [lindex $tokens $cursor]
  if {[lindex $token 0] ni {name escaped}} {
    die "[line_here]: expected a name, found '[lindex $token 1]'"
  }
  incr cursor
  return [lindex $token 1]
}

proc next_integer {} {
  set value [next_token]
  if {![string is digit -strict $value]} {
    die "[line_here]: expected an index, found '$value'"
  }
  return [scan $value %d]
}

# Declared range as {low high}, or an empty list for a scalar
proc parse_range {} {
  if {[peek] ne "\["} {
    return {}
  }
  next_token "\["
  set first [next_integer]
  next_token :
  set second [next_integer]
  next_token "\]"
  return [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
}

proc parse_module {} {
  global nets ports instances module_name
  next_token module
  set module_name [next_name]
  set port_order {}
  next_token (
  while {[peek] ne ")"} {
    lappend port_order [next_name]
    if {[peek] eq ","} {
      next_token ,
    }
  }
  next_token )
  next_token ";"

  while {[peek] ne "endmodule"} {
    set keyword [peek]
    if {$keyword in {input output inout wire}} {
      next_token
      set range [parse_range]
      while 1 {
        set name [next_name]
        if {[dict exists $nets $name] && [dict get $nets $name] ne $range} {
          die "[line_here]: '$name' declared twice with different ranges"
        }
        dict set nets $name $range
        if {$keyword ne "wire"} {
          dict set ports $name $keyword
        }
        if {[peek] ne ","} break
        next_token ,
      }
      next_token ";"
    } elseif {$keyword eq "assign"} {
      die "[line_here]: assign statements are not supported, buffer the net in synthesis"
    } else {
      set line [line_here]
      set cell [next_name]
      set instance [next_name]
      set connections [dict create]
      next_token (
      while {[peek] ne ")"} {
        next_token .
        set pin [next_name]
        next_token (
        set net [parse_net]
        next_token )
        if {[dict exists $connections $pin]} {
          die "$line: pin $pin of $instance connected twice"
        }
        dict set connections $pin $net
        if {[peek] ne ")"} {
          next_token ,
        }
      }
      next_token )
      next_token ";"
      lappend instances [list $cell $instance $connections $line]
    }
  }
  next_token endmodule

  foreach port $port_order {
    if {![dict exists $ports $port]} {
      die "port $port has no direction"
    }
  }
  return $port_order
}

# A connection as {name index}, index empty for a whole net, or an empty list when open
proc parse_net {} {
  if {[peek] eq ")"} {
    return {}
  }
  global tokens cursor
  set kind [lindex $tokens $cursor 0]
  if {$kind eq "number"} {
    die "[line_here]: constant '[peek]' on a pin, map constants to tie cells in synthesis"
  }
  set name [next_name]
  set index ""
  if {[peek] eq "\["} {
    next_token "\["
    set index [next_integer]
    next_token "\]"
  }
  return [list $name $index]
}

# NODE NAMES
# Escapes, brackets and punctuation are dropped, so a bus bit CODE[3] becomes CODE3.
# SPICE names are not case sensitive, so two nets that only differ in case must fail.
proc spice_name {name {index ""}} {
  set plain [string trimleft $name \\]
  regsub -all {\[([0-9]+)\]} $plain {\1} plain
  regsub -all {[^A-Za-z0-9_]} $plain _ plain
  if {$plain eq "" || "$plain$index" eq "0"} {
    die "'$name' has no usable SPICE name"
  }
  return "$plain$index"
}

proc claim {space name owner} {
  global claimed
  set key "$space [string tolower $name]"
  if {[dict exists $claimed $key] && [dict get $claimed $key] ne $owner} {
    die "'[dict get $claimed $key]' and '$owner' both become $space $name"
  }
  dict set claimed $key $owner
}

proc node_of {net where} {
  global nets
  lassign $net name index
  if {![dict exists $nets $name]} {
    die "$where: net '$name' is not declared"
  }
  set range [dict get $nets $name]
  if {$index eq ""} {
    if {$range ne ""} {
      die "$where: bus '$name' on a single pin"
    }
    set node [spice_name $name]
  } else {
    if {$range eq "" || $index < [lindex $range 0] || $index > [lindex $range 1]} {
      die "$where: '$name\[$index\]' is outside its declaration"
    }
    set node [spice_name $name $index]
  }
  claim node $node "$name[expr {$index eq "" ? "" : "\[$index\]"}]"
  return $node
}

# MAIN
set cells_path ""
if {[lindex $argv 0] eq "-cells"} {
  set cells_path [lindex $argv 1]
  set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} {
  die "usage: tclsh scripts/trim_spice.tcl ?-cells CELLS.spice? NETLIST.v OUTPUT.spice"
}
lassign $argv input output
if {$cells_path eq ""} {
  if {![info exists ::env(PDK_ROOT)]} {
    die "PDK_ROOT is not set"
  }
  set cells_path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}
set cells [read_cells $cells_path]

set tokens [tokenize [read_text $input]]
set cursor 0
set nets [dict create]
set ports [dict create]
set instances {}
set claimed [dict create]
foreach supply {VDDD VSS} {
  claim node $supply "supply $supply"
}
if {[peek] ne "module"} {
  die "[line_here]: expected 'module', found '[peek]'"
}
set port_order [parse_module]
if {$cursor < [llength $tokens]} {
  die "[line_here]: text after endmodule"
}

# Ports, buses flattened lowest bit first
set header [list .subckt [spice_name $module_name] VDDD VSS]
foreach port $port_order {
  set range [dict get $nets $port]
  if {$range eq ""} {
    lappend header [node_of [list $port ""] "port $port"]
  } else {
    for {set bit [lindex $range 0]} {$bit <= [lindex $range 1]} {incr bit} {
      lappend header [node_of [list $port $bit] "port $port"]
    }
  }
}

# Instances
set body {}
set used [dict create]
set transistors 0
foreach entry $instances {
  lassign $entry cell instance connections line
  if {![dict exists $cells $cell]} {
    die "$line: unknown cell $cell"
  }
  set pins [dict get $cells $cell pins]
  set inputs [dict get $cells $cell inputs]
  dict for {pin net} $connections {
    if {$pin ni $pins} {
      die "$line: cell $cell has no pin $pin"
    }
    if {$pin in {VPWR VPB VGND VNB}} {
      die "$line: supply pin $pin is connected in the netlist"
    }
  }
  set name X[spice_name $instance]
  claim instance $name "instance $instance"
  set words [list $name]
  foreach pin $pins {
    if {$pin in {VPWR VPB}} {
      lappend words VDDD
    } elseif {$pin in {VGND VNB}} {
      lappend words VSS
    } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
      lappend words [node_of [dict get $connections $pin] $line]
    } elseif {$pin ni $inputs} {
      set open [spice_name "${instance}_$pin"]
      claim node $open "open pin $pin of $instance"
      lappend words $open
    } else {
      die "$line: input $pin of $instance ($cell) is not connected"
    }
  }
  lappend words $cell
  dict set used $cell 1
  lappend body [join $words]
  incr transistors [dict get $cells $cell transistors]
}

# OUTPUT
set text "* Generated by scripts/trim_spice.tcl from [file tail $input]. Do not edit.\n"
append text "* [llength $instances] cells, $transistors transistors\n"
append text [join $header] \n
append text [join $body \n] \n
append text ".ends [spice_name $module_name]\n"
append text "\n* Cells used above, from [file tail $cells_path], with junction areas added\n"
foreach cell [lsort [dict keys $used]] {
  append text [join [dict get $cells $cell lines] \n] \n
}
if {[catch {open $output w} channel]} {
  die "cannot write $output"
}
puts -nonewline $channel $text
close $channel
