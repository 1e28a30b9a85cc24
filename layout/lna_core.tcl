crashbackups stop
drc off
units internal
set output build/layout
file mkdir $output
source [file join [file dirname [info script]] routes.tcl]

# GEOMETRY HELPERS
# Every coordinate is in um and lands on the 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc at {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# a horizontal piece between x1 and x2 over a vertical extent {bottom top}
proc band {layer x1 x2 extent} {
    rect $layer $x1 [lindex $extent 0] $x2 [lindex $extent 1]
}

# Via1 on a narrow stripe puts its wider enclosure along the stripe.
proc via1 {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.03}] [expr {$x + 0.14}] [expr {$y2 + 0.03}]
}

proc via1_area {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}

proc via2 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via3_draw
}

proc via4 {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via4_draw
}

proc tap {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::subconn_draw
    sky130::mcon_draw
}

proc pin {name index layer x y} {
    at $x $y $x $y
    label $name c $layer
    port make $index
}

# DEVICES
# A generator's cell is placed so that its own origin lands on (x, y).

set origins [dict create]

proc device {name generator x y settings} {
    global origins
    set parameters [dict merge [sky130::${generator}_defaults] $settings]
    at 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set cell [instance list celldef $name]
    if {![dict exists $origins $cell]} {
        pushstack $cell
        select top cell
        dict set origins $cell [lmap value [lrange [box values] 0 1] {magic::i2u $value}]
        popstack
    }
    lassign [dict get $origins $cell] left bottom
    select cell $name
    move to [um [expr {$x + $left}]] [um [expr {$y + $bottom}]]
    select clear
}

proc nfet {name x y w l nf {gates bottom} {extra {}}} {
    set settings [dict merge [dict create w $w l $l nf $nf guard 0] $extra]
    if {$gates eq "bottom"} {
        dict set settings topc 0
        dict set settings botc 1
    }
    device $name sky130_fd_pr__nfet_01v8 $x $y $settings
}

cellname create lna_core
load lna_core

# PLAN
# Units of one size in one row at one pitch: the four Ms units in two mirrored
# pairs about M1's centroid, Mr and the boost units in mirrored pairs, M1 on
# the other places and a dummy at each end. Changing a unit count means
# changing this list alone, as long as the row stays symmetric about the
# centroid.

set pitch 8.0
set places {dummy M1 M1 B M1 M1 Ms M1 Ms Mr B Ms M1 Ms M1 M1 B M1 M1 dummy}
set centre [expr {([llength $places] - 1) / 2.0}]
proc x_of {place} {
    return [expr {$place * $::pitch}]
}
proc places_of {kind} {
    return [lsearch -all -exact $::places $kind]
}
set first [x_of [lindex [places_of M1] 0]]
set last [x_of [lindex [places_of M1] end]]
set middle [x_of $centre]
set end [expr {[llength $places] - 1}]
set gate_pin [expr {$middle - 4.0}]
set mirror_places [lsort -integer [concat [places_of Ms] [places_of Mr] [places_of B]]]

set cex_side 8.0   ;# Cex, 0.13 pF

# one unit: fingers of 5 um at L = 0.35 um
set unit_w 5.0
set unit_l 0.35
set unit_nf 11

# rows by the height of their centre, buses by their extent {bottom top}
set row_mirror 0.0
set row_cascode 6.6
set row_switch 15.4
set source_bar {-2.2 2.4}
set source_strap {-2.2 0.8}
set drain_bar {3.35 3.85}
set joint_bar {4.8 5.4}
set gate_bus {-7.0 -5.0}
set gate_via {-6.85 -6.15}
set gate_bottom {-3.02 -2.66}
set gate_top {2.66 2.89}
set bar_width 0.14
set tap_strip {-3.95 -3.78}
set bias_bus {-8.6 -8.0}
set sense_bus {-15.7 -9.2}
set out_bus [list [expr {$row_cascode + 3.3}] [expr {$row_cascode + 4.5}]]
set out_via [list [expr {$row_cascode + 3.4}] [expr {$row_cascode + 4.4}]]
set cascode_bar [list [expr {$row_cascode + 5.0}] [expr {$row_cascode + 5.5}]]
set bias_top [list [expr {$row_switch + 3.2}] [expr {$row_switch + 4.0}]]
set bias_top_via [list [expr {$row_switch + 3.3}] [expr {$row_switch + 3.9}]]
set sns_bus [list [expr {$row_switch + 5.0}] [expr {$row_switch + 5.8}]]
set vss_bus {-31.0 -28.0}
set vss_top [lindex $vss_bus 1]
set ring [list -6.5 -32.6 [expr {[x_of $end] + 19.5}] 22.8]
set switch_x [expr {[x_of $end] + 9.0}]
set link_x [expr {[x_of $end] + 12.0}]

# MIRROR ROW
# Every unit has its gate contacted at both finger ends. Stripe k sits at
# x - 3.52 + 0.64 k, even stripes are drains and odd ones sources. Sources are
# metalled on their middle half and drains on their upper third, so that little
# first metal runs beside the gate fingers and their straps.

proc stripes {x count step} {
    set drains {}
    set sources {}
    set left [expr {$x - ($count - 1) * $step / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        lappend [expr {$k % 2 ? "sources" : "drains"}] [expr {$left + $step * $k}]
    }
    return [list $drains $sources]
}

# M1's top straps reach G through first-metal bars in the gaps beside each unit
set gate_bars {}
set index 0
foreach kind $places {
    if {$kind eq "M1"} {
        foreach gap [list [expr {$index - 0.5}] [expr {$index + 0.5}]] {
            if {[lsearch -exact $gate_bars $gap] < 0} {
                lappend gate_bars $gap
            }
        }
    }
    incr index
}

set metal [dict create viasrc 50 viadrn -30]
set index 0
foreach kind $places {
    set x [x_of $index]
    nfet mirror$index $x $row_mirror $unit_w $unit_l $unit_nf both $metal
    incr index
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 3.5}] -2.89 [expr {$x + 3.5}] 2.89
        continue
    }
    lassign [stripes $x 12 0.64] drains sources

    # gate straps at both ends, the lower one taken off on the drain column at x + 0.32
    set reach [expr {$kind eq "M1" ? 4.0 + $bar_width / 2 : 3.355}]
    rect m1 [expr {$x - $reach}] [lindex $gate_bottom 0] [expr {$x + $reach}] [lindex $gate_bottom 1]
    rect m1 [expr {$x - $reach}] [lindex $gate_top 0] [expr {$x + $reach}] [lindex $gate_top 1]
    if {$kind ne "M1"} {
        via1 [expr {$x + 0.32}] -3.3 -3.04
    }

    foreach stripe $drains {
        via1 $stripe 1.4 2.4
        rect m2 [expr {$stripe - 0.14}] 1.37 [expr {$stripe + 0.14}] [lindex $drain_bar 1]
    }
    band m2 [expr {$x - 3.75}] [expr {$x + 3.75}] $drain_bar

    # sources onto the unit's own third-metal bar
    foreach stripe $sources {
        via1 $stripe -1.0 0.5
        via2 [expr {$stripe - 0.14}] -0.9 [expr {$stripe + 0.14}] 0.4
    }
    band m3 [expr {$x - 3.75}] [expr {$x + 3.75}] $source_strap

    if {$kind eq "M1"} {
        via3 [expr {$x - 3.5}] -1.95 [expr {$x + 3.5}] 0.55
        via2 [expr {$x - 3.5}] [expr {[lindex $drain_bar 0] + 0.05}] [expr {$x + 3.5}] [expr {[lindex $drain_bar 1] - 0.05}]
        via1_area [expr {$x - 0.68}] [expr {[lindex $gate_bottom 0] + 0.03}] [expr {$x + 1.32}] [expr {[lindex $gate_bottom 1] - 0.03}]
        rect m2 [expr {$x - 0.68}] [expr {[lindex $gate_bus 0] + 0.05}] [expr {$x + 1.32}] [lindex $gate_bottom 1]
        via2 [expr {$x - 0.68}] [expr {[lindex $gate_bus 0] + 0.1}] [expr {$x + 1.32}] [expr {[lindex $gate_bus 1] - 0.1}]
        via3 [expr {$x - 0.68}] [expr {[lindex $gate_bus 0] + 0.1}] [expr {$x + 1.32}] [expr {[lindex $gate_bus 1] - 0.1}]
    } else {
        rect m2 [expr {$x + 0.18}] [lindex $bias_bus 0] [expr {$x + 0.46}] -3.01
    }
}

# A dummy's metal is wide, so a bar beside it keeps 0.28 um from its outer stripe.
# The bars are thin because each adds its side capacitance to S1 and D1.
foreach gap $gate_bars {
    set x [expr {$gap * $pitch}]
    set left [expr {$x - $bar_width / 2}]
    set right [expr {$x + $bar_width / 2}]
    if {[lindex $places [expr {int(floor($gap))}]] eq "dummy"} {
        set left [expr {$x - $pitch / 2 + 3.635 + 0.28}]
    }
    if {[lindex $places [expr {int(ceil($gap))}]] eq "dummy"} {
        set right [expr {$x + $pitch / 2 - 3.635 - 0.28}]
    }
    rect m1 $left [lindex $gate_bottom 0] $right [lindex $gate_top 1]
}

# S1, D1 AND G
# S1 is fourth and fifth metal over the row, fed at the centroid. G runs on
# fourth metal below the row, away from D1 above it and from BIAS further down,
# and is fed at the centroid too.

band m4 [expr {$first - 3.75}] [expr {$last + 3.75}] $source_bar
via4 [expr {$first - 3.6}] -1.9 [expr {$last + 3.6}] 2.1
band m3 [expr {$first - 3.75}] [expr {$last + 3.75}] $drain_bar
band m4 [expr {$first - 4.5}] [expr {$switch_x + 0.3}] $gate_bus

band m2 [expr {[x_of [lindex $mirror_places 0]] + 0.18}] [expr {$link_x + 0.5}] $bias_bus

# CASCODE ROW
# M2 in ten units of 6 fingers, each over its M1 unit, and the cascodes of Ms,
# Mr and the boost units over theirs. At L = 0.15 um the generator puts the
# gate contacts alternately above and below, so both get a VCAS strap.

set index 0
foreach kind $places {
    set x [x_of $index]
    nfet cascode$index $x $row_cascode 5 0.15 6 both
    incr index
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 1.6}] [expr {$row_cascode - 2.89}] [expr {$x + 1.6}] [expr {$row_cascode + 2.89}]
        continue
    }
    lassign [stripes $x 7 0.48] drains sources
    foreach side {-1 1} {
        rect m1 [expr {$x - 2.02}] [expr {$row_cascode + $side * 2.66}] [expr {$x + 2.02}] [expr {$row_cascode + $side * 2.89}]
        rect m1 [expr {$x + $side * 1.72}] [expr {$row_cascode - 2.89}] [expr {$x + $side * 2.02}] [expr {$row_cascode + 2.89}]
    }
    set low [expr {$row_cascode - 2.35}]
    set high [expr {$row_cascode + 2.35}]
    foreach stripe $sources {
        via1 $stripe $low [expr {$row_cascode - 0.3}]
        rect m2 [expr {$stripe - 0.14}] [lindex $drain_bar 0] [expr {$stripe + 0.14}] [expr {$row_cascode - 0.27}]
    }
    set low [expr {$row_cascode + 0.3}]
    if {$kind eq "M1"} {
        foreach stripe $drains {
            via1 $stripe $low $high
            rect m2 [expr {$stripe - 0.14}] [expr {$low - 0.03}] [expr {$stripe + 0.14}] [lindex $out_bus 1]
            via2 [expr {$stripe - 0.14}] [lindex $out_via 0] [expr {$stripe + 0.14}] [lindex $out_via 1]
        }
    } else {
        foreach stripe $drains {
            via1 $stripe $low $high
            rect m2 [expr {$stripe - 0.14}] [expr {$low - 0.03}] [expr {$stripe + 0.14}] [lindex $cascode_bar 1]
        }
        band m2 [expr {$x - 1.6}] [expr {$x + 1.6}] $cascode_bar
    }
}
rect m1 [expr {$first - 2.02}] [expr {$row_cascode + 2.66}] [expr {$last + 2.02}] [expr {$row_cascode + 2.89}]
band m3 [expr {$first - 3.75}] [expr {$last + 3.75}] $out_bus

# The schematic has one DS node for the four Ms and Msc units, so their joints
# are tied on third metal between the rows, clear of the D1 bar.
foreach place [places_of Ms] {
    lassign [stripes [x_of $place] 7 0.48] drains sources
    foreach stripe $sources {
        via2 [expr {$stripe - 0.14}] [lindex $joint_bar 0] [expr {$stripe + 0.14}] [lindex $joint_bar 1]
    }
}
band m3 [expr {[x_of [lindex [places_of Ms] 0]] - 1.2}] [expr {[x_of [lindex [places_of Ms] end]] + 1.2}] $joint_bar

# SWITCHES
# The boost switches sit over their cascodes and feed BIAS from above. The
# fast-start switch sits past the right-hand dummy, between G and BIAS.

# Two fingers: the source in the middle is taken off below, the drains above.
proc switch_pair {name x y} {
    nfet $name $x $y 5 0.15 2 both
    rect m1 [expr {$x - 0.385}] [expr {$y - 2.89}] [expr {$x + 1.06}] [expr {$y - 2.66}]
    rect m1 [expr {$x + 0.095}] [expr {$y + 2.66}] [expr {$x + 1.06}] [expr {$y + 2.89}]
    rect m1 [expr {$x + 0.76}] [expr {$y - 2.89}] [expr {$x + 1.06}] [expr {$y + 2.89}]
    via1 $x [expr {$y - 2.35}] [expr {$y - 0.3}]
    foreach stripe [list [expr {$x - 0.48}] [expr {$x + 0.48}]] {
        via1 $stripe [expr {$y + 0.3}] [expr {$y + 2.35}]
    }
}

set boost_places [places_of B]
foreach place $boost_places {
    set x [x_of $place]
    switch_pair boost$place $x $row_switch
    rect m2 [expr {$x - 0.14}] [lindex $cascode_bar 0] [expr {$x + 0.14}] [expr {$row_switch - 0.27}]
    foreach stripe [list [expr {$x - 0.48}] [expr {$x + 0.48}]] {
        rect m2 [expr {$stripe - 0.14}] [expr {$row_switch + 0.27}] [expr {$stripe + 0.14}] [lindex $bias_top 1]
        via2 [expr {$stripe - 0.14}] [lindex $bias_top_via 0] [expr {$stripe + 0.14}] [lindex $bias_top_via 1]
    }
}
rect m1 [expr {[x_of [lindex $boost_places 0]] + 0.76}] [expr {$row_switch + 2.66}] [expr {[x_of [lindex $boost_places end]] + 1.06}] [expr {$row_switch + 2.89}]
band m3 [expr {[x_of [lindex $boost_places 0]] - 1.0}] [expr {$link_x + 0.5}] $bias_top

# Mrc's drains rise to the upper BIAS bus, the four Msc units' to the SNS bus above it
foreach place [places_of Mr] {
    set x [x_of $place]
    rect m2 [expr {$x - 0.3}] [lindex $cascode_bar 0] [expr {$x + 0.3}] [lindex $bias_top 1]
    via2 [expr {$x - 0.2}] [lindex $bias_top_via 0] [expr {$x + 0.2}] [lindex $bias_top_via 1]
}
foreach place [places_of Ms] {
    set x [x_of $place]
    rect m2 [expr {$x - 0.3}] [lindex $cascode_bar 0] [expr {$x + 0.3}] [lindex $sns_bus 1]
    via2 [expr {$x - 0.2}] [expr {[lindex $sns_bus 0] + 0.1}] [expr {$x + 0.2}] [expr {[lindex $sns_bus 1] - 0.1}]
}
band m3 [expr {[x_of [lindex [places_of Ms] 0]] - 0.5}] [expr {[x_of [lindex [places_of Ms] end]] + 0.5}] $sns_bus

# fast-start switch: G in the middle, BIAS on the outer stripes
# The switch is lvt, so it is placed here rather than through switch_pair, which
# draws the boost switches in nfet_01v8.
device fast sky130_fd_pr__nfet_01v8_lvt $switch_x $row_mirror [dict create w 5 l 0.15 nf 2 guard 0]
rect m1 [expr {$switch_x - 0.385}] [expr {$row_mirror - 2.89}] [expr {$switch_x + 1.06}] [expr {$row_mirror - 2.66}]
rect m1 [expr {$switch_x + 0.095}] [expr {$row_mirror + 2.66}] [expr {$switch_x + 1.06}] [expr {$row_mirror + 2.89}]
rect m1 [expr {$switch_x + 0.76}] [expr {$row_mirror - 2.89}] [expr {$switch_x + 1.06}] [expr {$row_mirror + 2.89}]
via1 $switch_x [expr {$row_mirror - 2.35}] [expr {$row_mirror - 0.3}]
foreach stripe [list [expr {$switch_x - 0.48}] [expr {$switch_x + 0.48}]] {
    via1 $stripe [expr {$row_mirror + 0.3}] [expr {$row_mirror + 2.35}]
}
rect m1 [expr {$switch_x - 1.2}] -2.89 [expr {$switch_x - 0.9}] 2.89
rect m1 [expr {$switch_x - 1.2}] -2.89 [expr {$switch_x - 0.385}] -2.66
rect m1 [expr {$switch_x - 1.2}] 2.66 [expr {$switch_x + 0.095}] 2.89
rect m2 [expr {$switch_x - 0.14}] [lindex $gate_via 0] [expr {$switch_x + 0.14}] -0.27
via2 [expr {$switch_x - 0.2}] [lindex $gate_via 0] [expr {$switch_x + 0.2}] [lindex $gate_via 1]
via3 [expr {$switch_x - 0.2}] [lindex $gate_via 0] [expr {$switch_x + 0.2}] [lindex $gate_via 1]
foreach stripe [list [expr {$switch_x - 0.48}] [expr {$switch_x + 0.48}]] {
    rect m2 [expr {$stripe - 0.14}] [expr {$row_mirror + 0.27}] [expr {$stripe + 0.14}] [lindex $drain_bar 1]
}
band m2 [expr {$switch_x - 0.62}] [expr {$link_x + 0.5}] $drain_bar
via2 [expr {$link_x - 0.4}] [expr {[lindex $drain_bar 0] + 0.05}] [expr {$link_x + 0.4}] [expr {[lindex $drain_bar 1] - 0.05}]
via2 [expr {$link_x - 0.4}] [expr {[lindex $bias_bus 0] + 0.05}] [expr {$link_x + 0.4}] [expr {[lindex $bias_bus 1] - 0.05}]
rect m3 [expr {$link_x - 0.5}] [lindex $bias_bus 0] [expr {$link_x + 0.5}] [lindex $bias_top 1]

# SENSE LINE
# The sources of Ms and Mr reach S1 only at the centroid, through a
# fourth-metal line below the row that carries none of M1's current. Each
# unit's third-metal drop to the line is sized so that its source sits as far
# above S1 as M1's mean source does, with the mirror currents that flow beside
# it: the four Ms units with Mr during a search, Mr alone in operation. The
# boost units conduct only while waking, so their drops run on to the VSS bus
# and keep their capacitance off S1.

set m1_loads {}
foreach place [places_of M1] {
    lappend m1_loads [x_of $place] 0.2e-3
}
set s1_width [expr {[lindex $source_bar 1] - [lindex $source_bar 0]}]
set s1_top_width [expr {4.0 + 2 * 0.12}]   ;# fifth metal around the via4 from -1.9 to 2.1
set s1_resistance [routes::tapped [routes::stack [list m4 $s1_width m5 $s1_top_width]] $middle $m1_loads]
set unit_current 0.2e-3
set target [expr {10 * $unit_current * $s1_resistance}]   ;# M1's mean source rise at 2 mA

set tap_x $middle
set tap_width 12.0
set drop_length [expr {[lindex $source_strap 0] - [lindex $sense_bus 1]}]
set sense_height [expr {[lindex $sense_bus 1] - [lindex $sense_bus 0]}]
set sense_line [routes::stack [list m4 $sense_height]]
set tap_resistance [expr {[routes::piece m5 [expr {[lindex $source_bar 0] - [lindex $sense_bus 1]}] $tap_width]
    + [routes::cut via4 [expr {$tap_width - 0.1}] [expr {$sense_height - 0.1}]]}]

proc drop_x {place} {
    return [expr {[x_of $place] - 2.0}]
}

# the units that conduct together, each unit at 0.2 mA
set cases [dict create search [concat [places_of Ms] [places_of Mr]] operation [places_of Mr]]
set case_of [dict create Ms search Mr operation]
set sensed_places [lsort -integer [concat [places_of Ms] [places_of Mr]]]
set rises [dict create]
dict for {case members} $cases {
    set loads {}
    foreach place $members {
        lappend loads [drop_x $place] $unit_current
    }
    set common [expr {$tap_resistance * $unit_current * [llength $members]}]
    foreach place $members rise [routes::rises $sense_line $tap_x $loads] {
        dict set rises $case $place [expr {$common + $rise}]
    }
}

set routes [dict create]
foreach place $sensed_places {
    set kind [lindex $places $place]
    set shared [dict get $rises [dict get $case_of $kind] $place]
    set left [expr {($target - $shared) / $unit_current}]

    # the via3 cuts at the foot take part of it, and their count follows the width
    set width 3.0
    for {set step 0} {$step < 6 && $left > 0} {incr step} {
        set cuts [routes::cut via3 [expr {$width - 0.1}] [expr {$sense_height - 0.2}]]
        set width [expr {$left > $cuts ? min(max(round([routes::piece m3 $drop_length 1.0] / ($left - $cuts) * 100) / 100.0, 0.5), 3.0) : 3.0}]
    }
    set drop [expr {[routes::piece m3 $drop_length $width] + [routes::cut via3 [expr {$width - 0.1}] [expr {$sense_height - 0.2}]]}]
    set rise [expr {$shared + $unit_current * $drop}]
    if {abs($rise / $target - 1) > 0.05} {
        error "the source of $kind at place $place rises [format %.1f [expr {$rise * 1e6}]] uV against [format %.1f [expr {$target * 1e6}]] uV"
    }
    dict set routes "$kind $place" [list $width $rise]
    set x [drop_x $place]
    rect m3 [expr {$x - $width / 2}] [lindex $sense_bus 0] [expr {$x + $width / 2}] [lindex $source_strap 0]
    via3 [expr {$x - $width / 2 + 0.05}] [expr {[lindex $sense_bus 0] + 0.1}] [expr {$x + $width / 2 - 0.05}] [expr {[lindex $sense_bus 1] - 0.1}]
}
set line_left [expr {min([drop_x [lindex $sensed_places 0]] - 1.7, $tap_x - $tap_width / 2 - 0.2)}]
set line_right [expr {max([drop_x [lindex $sensed_places end]] + 1.7, $tap_x + $tap_width / 2 + 0.2)}]
band m4 $line_left $line_right $sense_bus

foreach place [places_of B] {
    set x [drop_x $place]
    rect m3 [expr {$x - 0.5}] [expr {$vss_top - 0.5}] [expr {$x + 0.5}] [lindex $source_strap 0]
}

# tap: fifth metal from S1 down over the G and BIAS buses to the line
rect m5 [expr {$tap_x - $tap_width / 2}] [lindex $sense_bus 0] [expr {$tap_x + $tap_width / 2}] 0.6
via4 [expr {$tap_x - $tap_width / 2 + 0.05}] [expr {[lindex $sense_bus 0] + 0.05}] [expr {$tap_x + $tap_width / 2 - 0.05}] [expr {[lindex $sense_bus 1] - 0.05}]

# GATE-SOURCE CAPACITOR
# Cex sits under the sense line, right of the tap. Its top plate joins the
# line, which is S1, on fourth metal, and its bottom plate reaches the G bus
# on a third-metal column between two Ms drops, under the line.

set right_drops [lmap place $sensed_places {expr {[drop_x $place] > $tap_x ? [drop_x $place] : [continue]}}]
set gate_column [expr {([lindex $right_drops 0] + [lindex $right_drops 1]) / 2.0}]
set cex_x [expr {max([drop_x [lindex [places_of B] 1]] + 0.9 + $cex_side / 2 + 0.93, $gate_column)}]
set cex_top [expr {[lindex $sense_bus 0] - 1.5}]   ;# bottom plate's upper edge, 1.34 um from the drops
set cex_y [expr {$cex_top - 0.2 - $cex_side / 2}]
device Cex sky130_fd_pr__cap_mim_m3_1 $cex_x $cex_y [list w $cex_side l $cex_side]
rect m4 [expr {$cex_x - $cex_side / 2 - 0.535}] [expr {$cex_y + $cex_side / 2 - 0.6}] \
    [expr {$cex_x + $cex_side / 2 - 0.925}] [expr {[lindex $sense_bus 0] + 0.3}]
rect m3 [expr {$gate_column - 0.4}] [expr {$cex_top - 0.6}] [expr {$gate_column + 0.4}] [lindex $gate_bus 1]
via3 [expr {$gate_column - 0.3}] [expr {[lindex $gate_bus 0] + 0.1}] [expr {$gate_column + 0.3}] [expr {[lindex $gate_bus 1] - 0.1}]

# SNUBBER
# Rsn and Csn from S1 to VSS, near the right end of the row. S1 comes down on met5,
# over the gate and BIAS buses, to the resistor's upper head; the lower head
# feeds Csn's top plate on met4, and Csn's bottom plate joins the VSS bus.

set snubber_x [expr {[x_of $end] - 12.0}]
set snubber_y -12.0
device Rsn sky130_fd_pr__res_high_po_5p73 $snubber_x $snubber_y {l 0.51 guard 0}
set snubber_side 12.0
set snubber_cap_x [expr {$snubber_x + 5.0 + $snubber_side / 2 + 0.93}]
set snubber_cap_y [expr {[lindex $gate_bus 0] - 1.6 - $snubber_side / 2}]   ;# capm 1.34 um clear of the G vias
device Csn sky130_fd_pr__cap_mim_m3_1 $snubber_cap_x $snubber_cap_y [list w $snubber_side l $snubber_side]

rect m5 [expr {$snubber_x - 1.12}] [expr {$snubber_y + 1.5}] [expr {$snubber_x + 1.12}] 0.0
via4 [expr {$snubber_x - 1.0}] [expr {$snubber_y + 0.6}] [expr {$snubber_x + 1.0}] [expr {$snubber_y + 1.9}]
foreach {bottom top} [list [expr {$snubber_y + 0.5}] [expr {$snubber_y + 2.0}] [expr {$snubber_y - 2.0}] [expr {$snubber_y - 0.5}]] {
    rect m4 [expr {$snubber_x - 1.4}] [expr {$bottom - 0.1}] [expr {$snubber_x + 1.4}] [expr {$top + 0.1}]
    via3 [expr {$snubber_x - 1.2}] $bottom [expr {$snubber_x + 1.2}] $top
    via2 [expr {$snubber_x - 1.2}] $bottom [expr {$snubber_x + 1.2}] $top
    via1_area [expr {$snubber_x - 1.2}] $bottom [expr {$snubber_x + 1.2}] $top
}
rect m4 [expr {$snubber_x - 1.4}] [expr {$snubber_y - 2.1}] [expr {$snubber_cap_x - $snubber_side / 2}] [expr {$snubber_y - 0.4}]
rect m4 [expr {$snubber_cap_x + $snubber_side / 2 + 0.43}] [lindex $vss_bus 1] [expr {$snubber_cap_x + $snubber_side / 2 + 0.91}] $snubber_cap_y

# VSS
# One ground: a p-tap ring, a tap strip under the mirror row and tap columns at
# the row ends, joined in metal to the stacked VSS bus at the bottom.

lassign $ring ring_left ring_bottom ring_right ring_top
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top \
        [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}] \
        $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top] {
    tap $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# The strip under the row is tied through local interconnect only, so that
# no first metal lies beside M1's gate strap.
at $ring_left [lindex $tap_strip 0] $ring_right [lindex $tap_strip 1]
sky130::subconn_draw
foreach x [list [expr {[x_of 0] - 5.15}] [expr {[x_of $end] + 5.15}]] {
    tap [expr {$x - 0.085}] [lindex $tap_strip 0] [expr {$x + 0.085}] [expr {$row_cascode + 0.3}]
}
rect m1 [expr {[x_of 0] - 5.3}] -0.3 [expr {[x_of 0] - 3.4}] 0.3
rect m1 [expr {[x_of 0] - 5.3}] [expr {$row_cascode - 0.3}] [expr {[x_of 0] - 1.6}] [expr {$row_cascode + 0.3}]
rect m1 [expr {[x_of $end] + 3.4}] -0.3 [expr {[x_of $end] + 5.3}] 0.3
rect m1 [expr {[x_of $end] + 1.6}] [expr {$row_cascode - 0.3}] [expr {[x_of $end] + 5.3}] [expr {$row_cascode + 0.3}]

band m3 [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] $vss_bus
band m4 [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}] $vss_bus
via3 [expr {$ring_left + 0.5}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$ring_right - 0.5}] [expr {$vss_top - 0.2}]
via4 [expr {$ring_left + 0.5}] [expr {[lindex $vss_bus 0] + 0.12}] [expr {$ring_right - 0.5}] [expr {$vss_top - 0.12}]
foreach x [list $ring_left [expr {$ring_right - 0.17}]] {
    via1_area [expr {$x - 0.05}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$x + 0.22}] [expr {$vss_top - 0.2}]
    via2 [expr {$x - 0.05}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$x + 0.25}] [expr {$vss_top - 0.2}]
}

# PORTS

pin VSS 1 m5 $middle [expr {[lindex $vss_bus 1] - 0.05}]
pin G 2 m4 $gate_pin [expr {([lindex $gate_bus 0] + [lindex $gate_bus 1]) / 2}]
pin S1 3 m5 $middle 2.16
pin OUT 4 m3 $middle [expr {([lindex $out_bus 0] + [lindex $out_bus 1]) / 2}]
pin VCAS 5 m1 [expr {$first - 1.8}] [expr {$row_cascode + 2.775}]
pin BIAS 6 m3 $link_x 0
pin SNS 7 m3 $middle [expr {([lindex $sns_bus 0] + [lindex $sns_bus 1]) / 2}]
pin FS 8 m1 [expr {$switch_x - 1.05}] 0
pin BOOST 9 m1 [expr {[x_of [lindex $boost_places 0]] + 2.0}] [expr {$row_switch + 2.775}]

# GATE RESISTANCE
# Poly squares, contacts and straps of every M1 finger, at the low frequency
# current that charges the channel evenly. A finger is fed through its straps
# from both ends, each unit from the G bus at its take-off, the bus from the pin.

set finger_poly [routes::piece poly $unit_w $unit_l]
set head [expr {[routes::cut licon 0.17 0.17] + [routes::cut mcon 0.17 0.17]}]
set strap_bottom [routes::piece m1 [expr {2 * 3.355}] [expr {[lindex $gate_bottom 1] - [lindex $gate_bottom 0]}]]
set strap_top [routes::piece m1 [expr {2 * 3.355}] [expr {[lindex $gate_top 1] - [lindex $gate_top 0]}]]
set corner [routes::piece m1 [expr {4.0 - 0.32}] [expr {[lindex $gate_bottom 1] - [lindex $gate_bottom 0]}]]
set bar [routes::piece m1 [expr {[lindex $gate_top 1] - [lindex $gate_bottom 0]}] $bar_width]
set gate_height [expr {[lindex $gate_bus 1] - [lindex $gate_bus 0]}]
set takeoff [expr {[routes::cut via1 2.0 [expr {[lindex $gate_bottom 1] - [lindex $gate_bottom 0] - 0.06}]]
    + [routes::piece m2 [expr {[lindex $gate_bottom 0] - [lindex $gate_bus 1]}] 2.0]
    + [routes::cut via2 2.0 [expr {$gate_height - 0.2}]] + [routes::cut via3 2.0 [expr {$gate_height - 0.2}]]}]

set units_conductance 0.0
foreach place [places_of M1] {
    # a bar shared with a neighbouring M1 unit counts as half a bar
    set bars 0.0
    foreach gap [list [expr {$place - 0.5}] [expr {$place + 0.5}]] {
        set neighbour [lindex $places [expr {$gap < $place ? $place - 1 : $place + 1}]]
        set bars [expr {$bars + ($neighbour eq "M1" ? 0.5 : 1.0)}]
    }
    set bottom [expr {$head + $unit_nf * $strap_bottom / 12}]
    set top [expr {$head + $unit_nf * (($corner + $bar) / $bars + $strap_top / 12)}]
    set unit [expr {[routes::finger $finger_poly $bottom $top] / $unit_nf + $takeoff}]
    set units_conductance [expr {$units_conductance + 1.0 / $unit}]
}
set gate_loads {}
foreach {x current} $m1_loads {
    lappend gate_loads [expr {$x + 0.32}] $current
}
set gate_bus_resistance [routes::tapped [routes::stack [list m4 $gate_height]] $gate_pin $gate_loads]
set gate_resistance [expr {1.0 / $units_conductance + $gate_bus_resistance}]
set fingers [expr {[llength [places_of M1]] * $unit_nf}]
set poly_share [expr {$finger_poly / 12 / $fingers}]
set contact_share [expr {$head / 2 / $fingers}]

# REPORT
# Offsets from M1's centroid, each route's drawn resistance from its squares,
# and M1's gate resistance.

set sum 0.0
foreach {x current} $m1_loads {
    set sum [expr {$sum + $x}]
}
set centroid [expr {$sum / ([llength $m1_loads] / 2)}]
set index 0
foreach kind $places {
    if {$kind ne "dummy"} {
        puts [format "offset %-3s place %2d: %+7.2f um" $kind $index [expr {[x_of $index] - $centroid}]]
    }
    incr index
}
set sense_sum 0.0
foreach place [places_of Ms] {
    set sense_sum [expr {$sense_sum + [x_of $place]}]
}
puts [format "offset Ms  centroid: %+7.2f um" [expr {$sense_sum / [llength [places_of Ms]] - $centroid}]]
puts [format "route S1: %.4f ohm effective for 2 mA, tapped at the centroid" $s1_resistance]
puts [format "route tap: %.4f ohm from S1 to the sense line, shared by the mirror's currents" $tap_resistance]
dict for {name values} $routes {
    lassign $values width rise
    set case [dict get $case_of [lindex $name 0]]
    puts [format "route %s: %.4f ohm (%.2f x S1) for 0.2 mA in %s, drop %.2f um wide" $name [expr {$rise / $unit_current}] \
        [expr {$rise / $unit_current / $s1_resistance}] $case $width]
}

# Ms against M1 in a search, and how far Mr's source moves when Ms turns on
set sense_rise 0.0
foreach place [places_of Ms] {
    set sense_rise [expr {$sense_rise + [lindex [dict get $routes "Ms $place"] 1]}]
}
set sense_current [expr {$unit_current * [llength [places_of Ms]]}]
set sense_ohm [expr {$sense_rise / [llength [places_of Ms]] / $sense_current}]
puts [format "route Ms for %.1f mA: %.4f ohm effective, %.3f x S1 against %.3f for M1:Ms = 10:%d" [expr {$sense_current * 1e3}] \
    $sense_ohm [expr {$sense_ohm / $s1_resistance}] [expr {10.0 / [llength [places_of Ms]]}] [llength [places_of Ms]]]
foreach place [places_of Mr] {
    set shift [expr {[dict get $rises search $place] - [dict get $rises operation $place]}]
    puts [format "route Mr %d: its source is %.1f uV higher in a search than in operation" $place [expr {$shift * 1e6}]]
}
puts [format "gate M1: %.3f ohm (poly %.3f, contacts %.3f, straps and bus %.3f)" $gate_resistance $poly_share $contact_share \
    [expr {$gate_resistance - $poly_share - $contact_share}]]

select top cell
gds write $output/lna_core.gds
puts "LAYOUT WRITTEN"
quit -noprompt
