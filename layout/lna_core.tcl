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

proc nfet {name x y w l nf {gates bottom}} {
    set settings [dict create w $w l $l nf $nf guard 0]
    if {$gates eq "bottom"} {
        dict set settings topc 0
        dict set settings botc 1
    }
    device $name sky130_fd_pr__nfet_01v8 $x $y $settings
}

cellname create lna_core
load lna_core

# PLAN
# Seventeen places at one pitch in each row: a dummy at each end, Ms on the
# centroid, Mr and one boost unit as a mirrored pair around it, the other two
# boost units as a second pair, and the ten M1 units on the rest.

set pitch 8.0
set places {dummy M1 M1 B2 M1 Mr M1 M1 Ms M1 M1 B1 M1 B3 M1 M1 dummy}
set centre 8
proc x_of {place} {
    return [expr {$place * $::pitch}]
}
set first [x_of 1]
set last [x_of 15]
set middle [x_of $centre]

# rows by the height of their centre, buses by their extent {bottom top}
set row_mirror 0.0
set row_cascode 6.6
set row_switch 15.4
set source_bar {-2.2 2.4}
set source_strap {-2.2 0.8}
set drain_bar {2.95 3.45}
set gate_bus {-7.0 -6.0}
set gate_via {-6.85 -6.15}
set tap_strip {-3.95 -3.78}
set bias_bus {-8.6 -8.0}
set out_bus [list [expr {$row_cascode + 3.3}] [expr {$row_cascode + 4.5}]]
set out_via [list [expr {$row_cascode + 3.4}] [expr {$row_cascode + 4.4}]]
set cascode_bar [list [expr {$row_cascode + 5.0}] [expr {$row_cascode + 5.5}]]
set bias_top [list [expr {$row_switch + 3.2}] [expr {$row_switch + 4.0}]]
set bias_top_via [list [expr {$row_switch + 3.3}] [expr {$row_switch + 3.9}]]
set resistor_rows {-11.3 -17.3 -23.3}
set vss_bus {-29.1 -26.1}
set ring {-19.6 -30.7 143.6 22.8}
set cap_side 9.0
set cap_x [expr {-6.07 - $cap_side / 2 - 0.93}]
set cap_y 1.5
set switch_x [expr {[x_of 16] + 9.0}]
set link_x 140.0

# MIRROR ROW
# Units of 11 fingers of 5 um at L = 0.35 um with their gate contacts below, so
# the side toward M2 stays free. Stripe k sits at x - 3.52 + 0.64 k, even
# stripes are drains and odd ones sources.

proc stripes {x count step} {
    set drains {}
    set sources {}
    set left [expr {$x - ($count - 1) * $step / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        lappend [expr {$k % 2 ? "sources" : "drains"}] [expr {$left + $step * $k}]
    }
    return [list $drains $sources]
}

set index 0
foreach kind $places {
    set x [x_of $index]
    nfet mirror$index $x $row_mirror 5 0.35 11 bottom
    incr index
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 3.7}] -2.74 [expr {$x + 3.7}] 2.66
        continue
    }
    lassign [stripes $x 12 0.64] drains sources

    # gate strap, taken off on the drain column at x + 0.32
    rect m1 [expr {$x - 3.355}] -2.735 [expr {$x + 3.355}] -2.505
    rect m1 [expr {$x + 0.16}] -3.10 [expr {$x + 0.48}] -2.505
    via1 [expr {$x + 0.32}] -3.04 -2.78

    # Drains are taken off the upper part of their stripes and sources off the
    # lower part, so that no met2 of D1 runs beside or under S1.
    foreach stripe $drains {
        via1 $stripe 1.4 2.4
        rect m2 [expr {$stripe - 0.14}] 1.37 [expr {$stripe + 0.14}] [lindex $drain_bar 1]
    }
    band m2 [expr {$x - 3.75}] [expr {$x + 3.75}] $drain_bar

    # sources onto the unit's own met3 bar
    foreach stripe $sources {
        via1 $stripe -2.2 0.5
        via2 [expr {$stripe - 0.14}] -2.1 [expr {$stripe + 0.14}] 0.4
    }
    band m3 [expr {$x - 3.75}] [expr {$x + 3.75}] $source_strap

    if {$kind eq "M1"} {
        via3 [expr {$x - 3.5}] -1.95 [expr {$x + 3.5}] 0.55
        via2 [expr {$x - 3.5}] [expr {[lindex $drain_bar 0] + 0.05}] [expr {$x + 3.5}] [expr {[lindex $drain_bar 1] - 0.05}]
        rect m2 [expr {$x + 0.18}] [lindex $gate_via 0] [expr {$x + 0.46}] -2.75
        via2 [expr {$x + 0.12}] [lindex $gate_via 0] [expr {$x + 0.52}] [lindex $gate_via 1]
        via3 [expr {$x + 0.12}] [lindex $gate_via 0] [expr {$x + 0.52}] [lindex $gate_via 1]
    } else {
        rect m2 [expr {$x + 0.18}] [lindex $bias_bus 0] [expr {$x + 0.46}] -2.75
    }
}

# S1, D1 AND G
# S1 is met4 and met5 over the whole row, tapped at the centroid, and reaches
# Cex's bottom plate at the left end. G runs on met4 below the row, away from
# D1 above it and from BIAS further down.

band m4 [expr {$cap_x + $cap_side / 2 + 0.43}] [expr {$last + 3.75}] $source_bar
via4 [expr {$first - 3.6}] -1.9 [expr {$last + 3.6}] 2.1
band m3 [expr {$first - 3.75}] [expr {$last + 3.75}] $drain_bar
band m4 [expr {$cap_x - $cap_side / 2 - 0.5}] [expr {$switch_x + 0.3}] $gate_bus
band m2 [expr {[x_of 3] + 0.18}] [expr {$link_x + 0.5}] $bias_bus

# Cex, with the top plate strapped down into the gate bus
device Cex sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y [list w $cap_side l $cap_side]
rect m4 [expr {$cap_x - $cap_side / 2 - 0.5}] [lindex $gate_bus 0] [expr {$cap_x + $cap_side / 2 - 1.0}] [expr {$cap_y - $cap_side / 2 + 0.2}]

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

foreach place {3 11 13} {
    set x [x_of $place]
    switch_pair boost$place $x $row_switch
    rect m2 [expr {$x - 0.14}] [lindex $cascode_bar 0] [expr {$x + 0.14}] [expr {$row_switch - 0.27}]
    foreach stripe [list [expr {$x - 0.48}] [expr {$x + 0.48}]] {
        rect m2 [expr {$stripe - 0.14}] [expr {$row_switch + 0.27}] [expr {$stripe + 0.14}] [lindex $bias_top 1]
        via2 [expr {$stripe - 0.14}] [lindex $bias_top_via 0] [expr {$stripe + 0.14}] [lindex $bias_top_via 1]
    }
}
rect m1 [expr {[x_of 3] + 0.76}] [expr {$row_switch + 2.66}] [expr {[x_of 13] + 1.06}] [expr {$row_switch + 2.89}]
band m3 [expr {[x_of 3] - 1.0}] [expr {$link_x + 0.5}] $bias_top

# Mrc's drain rises to the upper BIAS bus, Msc's to the SNS pin
set x [x_of 5]
rect m2 [expr {$x - 0.3}] [lindex $cascode_bar 0] [expr {$x + 0.3}] [lindex $bias_top 1]
via2 [expr {$x - 0.2}] [lindex $bias_top_via 0] [expr {$x + 0.2}] [lindex $bias_top_via 1]
set sense_top [expr {$row_switch + 6.0}]
rect m2 [expr {$middle - 0.3}] [lindex $cascode_bar 0] [expr {$middle + 0.3}] $sense_top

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

# SOURCE RESISTORS
# Six res_high_po of 5.73 x 0.51 um under each of Ms, Mr and the boost units,
# in two columns of three. Upper heads take the unit's source, lower heads VSS.
# Each source route is sized to ten times S1's effective resistance, so that
# Ms and Mr see the same source lift as M1.

set m1_loads {}
set index 0
foreach kind $places {
    if {$kind eq "M1"} {
        lappend m1_loads [x_of $index] 0.2e-3
    }
    incr index
}
set s1_width [expr {[lindex $source_bar 1] - [lindex $source_bar 0]}]
set s1_top_width [expr {4.0 + 2 * 0.12}]   ;# met5 around the via4 from -1.9 to 2.1
set s1_resistance [routes::tapped [routes::stack [list m4 $s1_width m5 $s1_top_width]] $middle $m1_loads]
set target [expr {10 * $s1_resistance}]

set spine_width 5.8
set spine_top [expr {[lindex $resistor_rows 0] + 2.05}]
set route_length [expr {[lindex $source_bar 0] - $spine_top}]
set vss_top [lindex $vss_bus 1]
set vss_height [expr {$vss_top - [lindex $vss_bus 0]}]
set spine [routes::stack [list m3 $spine_width]]
set source_loads {}
set return_loads {}
foreach row $resistor_rows {
    lappend source_loads [expr {$row + 1.25}] 0.2e-3
    lappend return_loads [expr {$row - 1.25}] 0.2e-3
}
set source_spine [routes::tapped $spine $spine_top $source_loads]
set return_spine [routes::tapped $spine $vss_top $return_loads]
set vss_stack [routes::stack [list m3 $vss_height m4 $vss_height m5 [expr {$vss_height - 0.24}]]]

set routes [dict create]
foreach {name place} {Ms 8 Mr 5 B1 11 B2 3 B3 13} {
    set x [x_of $place]
    set along [expr {abs($x + 3.3 - $middle)}]
    set back [expr {$return_spine + $along * $vss_stack}]
    set left [expr {$target - $back - $source_spine}]
    if {$left <= 0} {
        error "the return path of $name alone is [format %.3f $back] ohm, over the target of [format %.3f $target] ohm"
    }
    set width [expr {round([routes::piece m3 $route_length 1.0] / $left * 100) / 100.0}]
    set drawn [expr {[routes::piece m3 $route_length $width] + $source_spine + $back}]
    dict set routes $name [list $width $drawn $back]

    set column 0
    foreach column_x [list [expr {$x - 3.6}] [expr {$x + 3.6}]] {
        foreach row $resistor_rows {
            device r$name$column sky130_fd_pr__res_high_po_5p73 $column_x $row {l 0.51 guard 0}
            incr column
            via1_area [expr {$column_x - 2.6}] [expr {$row + 0.55}] [expr {$column_x + 2.6}] [expr {$row + 1.95}]
            via1_area [expr {$column_x - 2.6}] [expr {$row - 1.95}] [expr {$column_x + 2.6}] [expr {$row - 0.55}]
        }
    }
    foreach row $resistor_rows {
        rect m2 [expr {$x - 6.45}] [expr {$row + 0.45}] [expr {$x + 6.45}] [expr {$row + 2.05}]
        rect m2 [expr {$x - 6.45}] [expr {$row - 2.05}] [expr {$x + 6.45}] [expr {$row - 0.45}]
        via2 [expr {$x - 6.0}] [expr {$row + 0.6}] [expr {$x - 0.6}] [expr {$row + 1.9}]
        via2 [expr {$x + 0.6}] [expr {$row - 1.9}] [expr {$x + 6.0}] [expr {$row - 0.6}]
    }
    rect m3 [expr {$x - 6.2}] [expr {[lindex $resistor_rows end] + 0.45}] [expr {$x - 0.4}] $spine_top
    rect m3 [expr {$x + 0.4}] $vss_top [expr {$x + 6.2}] [expr {[lindex $resistor_rows 0] - 0.45}]
    rect m3 [expr {$x - 2.0 - $width / 2}] $spine_top [expr {$x - 2.0 + $width / 2}] [lindex $source_bar 0]
}

# SNUBBER
# Rsn and Csn from S1 to VSS, past the last boost unit. S1 comes down on met5,
# over the gate and BIAS buses, to the resistor's upper head; the lower head
# feeds Csn's top plate on met4, and Csn's bottom plate joins the VSS bus.

set snubber_x 116.0
set snubber_y -12.0
device Rsn sky130_fd_pr__res_high_po_5p73 $snubber_x $snubber_y {l 0.51 guard 0}
set snubber_side 15.0
set snubber_cap_x [expr {$snubber_x + 5.0 + $snubber_side / 2 + 0.93}]
set snubber_cap_y -17.0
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
# the row ends, joined in metal to the stacked VSS bus under the resistors. The
# bus is the ground reference of the source routes, tapped at the centroid.

lassign $ring ring_left ring_bottom ring_right ring_top
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top \
        [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}] \
        $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top \
        $ring_left [lindex $tap_strip 0] $ring_right [lindex $tap_strip 1]] {
    tap $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}
foreach x [list [expr {[x_of 0] - 5.15}] [expr {[x_of 16] + 5.15}]] {
    tap [expr {$x - 0.085}] [lindex $tap_strip 0] [expr {$x + 0.085}] [expr {$row_cascode + 0.3}]
}
rect m1 [expr {[x_of 0] - 5.3}] -0.3 [expr {[x_of 0] - 3.7}] 0.3
rect m1 [expr {[x_of 0] - 5.3}] [expr {$row_cascode - 0.3}] [expr {[x_of 0] - 1.6}] [expr {$row_cascode + 0.3}]
rect m1 [expr {[x_of 16] + 3.7}] -0.3 [expr {[x_of 16] + 5.3}] 0.3
rect m1 [expr {[x_of 16] + 1.6}] [expr {$row_cascode - 0.3}] [expr {[x_of 16] + 5.3}] [expr {$row_cascode + 0.3}]

band m3 [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] $vss_bus
band m4 [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}] $vss_bus
via3 [expr {$ring_left + 0.5}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$ring_right - 0.5}] [expr {$vss_top - 0.2}]
via4 [expr {$ring_left + 0.5}] [expr {[lindex $vss_bus 0] + 0.12}] [expr {$ring_right - 0.5}] [expr {$vss_top - 0.12}]
foreach x [list $ring_left [expr {$ring_right - 0.17}]] {
    via1_area [expr {$x - 0.05}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$x + 0.22}] [expr {$vss_top - 0.2}]
    via2 [expr {$x - 0.05}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$x + 0.25}] [expr {$vss_top - 0.2}]
}

# PORTS

pin VSS 1 m5 $middle [expr {$vss_top - 0.05}]
pin G 2 m4 $cap_x [expr {([lindex $gate_bus 0] + [lindex $gate_bus 1]) / 2}]
pin S1 3 m5 $middle 2.16
pin OUT 4 m3 $middle [expr {([lindex $out_bus 0] + [lindex $out_bus 1]) / 2}]
pin VCAS 5 m1 [expr {$first - 1.8}] [expr {$row_cascode + 2.775}]
pin BIAS 6 m3 $link_x 0
pin SNS 7 m2 $middle [expr {$sense_top - 0.3}]
pin FS 8 m1 [expr {$switch_x - 1.05}] 0
pin BOOST 9 m1 [expr {[x_of 3] + 2.0}] [expr {$row_switch + 2.775}]

# REPORT
# Offsets from M1's centroid, and each route's drawn resistance from its squares.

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
puts [format "route S1: %.4f ohm effective for 2 mA, tapped at the centroid" $s1_resistance]
dict for {name values} $routes {
    lassign $values width drawn back
    puts [format "route %s: %.4f ohm (%.2f x S1), source route %.2f um wide, return %.4f ohm" $name $drawn [expr {$drawn / $s1_resistance}] $width $back]
}

select top cell
gds write $output/lna_core.gds
puts "LAYOUT WRITTEN"
quit -noprompt
