namespace eval routes {
    # typical sheet resistance, ohm per square, and ohm per cut, from Magic's
    # sky130A extraction rules
    variable sheet [dict create poly 48.2 m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029]
    variable cut [dict create licon 152.0 mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38]

    # cuts as Magic draws them in a contact area: border, size and spacing in um
    variable grid [dict create licon {0 0.17 0.17} mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} \
        via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}]
}

proc routes::fail {message} {
    return -code error -errorcode {ROUTES FAIL} $message
}

proc routes::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        routes::fail "$what must be a positive number, not '$value'"
    }
    return $value
}

# Resistance of one straight piece of one metal, from its squares.
proc routes::piece {layer length width} {
    variable sheet
    if {![dict exists $sheet $layer]} {
        routes::fail "no sheet resistance for layer '$layer'"
    }
    routes::positive $length "the length of a $layer piece"
    routes::positive $width "the width of a $layer piece"
    return [expr {[dict get $sheet $layer] * $length / $width}]
}

# Ohm per um of metals stacked along one path: {layer width layer width ...}
proc routes::stack {layers} {
    if {![llength $layers] || [llength $layers] % 2} {
        routes::fail "a stack is pairs of layer and width, not '$layers'"
    }
    set conductance 0.0
    foreach {layer width} $layers {
        set conductance [expr {$conductance + 1.0 / [routes::piece $layer 1.0 $width]}]
    }
    return [expr {1.0 / $conductance}]
}

# Rise over the tap of each load on a bus of r ohm per um fed at x = tap, with
# loads {x current ...} along it, in the order given. Each piece of the bus
# carries the current of every load at or beyond it.
proc routes::rises {resistance tap loads} {
    routes::positive $resistance "the bus resistance per um"
    if {![string is double -strict $tap]} {
        routes::fail "the tap must be a number, not '$tap'"
    }
    if {![llength $loads] || [llength $loads] % 2} {
        routes::fail "loads are pairs of place and current, not '$loads'"
    }
    foreach {x current} $loads {
        if {![string is double -strict $x]} {
            routes::fail "a load's place must be a number, not '$x'"
        }
        routes::positive $current "a load's current"
    }
    set result {}
    foreach {x current} $loads {
        set rise 0.0
        foreach {other drawn} $loads {
            if {($other - $tap) * ($x - $tap) <= 0} continue
            set shared [expr {min(abs($x - $tap), abs($other - $tap))}]
            set rise [expr {$rise + $resistance * $shared * $drawn}]
        }
        lappend result $rise
    }
    return $result
}

# The same bus as one resistance: the current-weighted mean rise of the loads
# over the tap, divided by the whole current, which lifts their mean source by
# the same amount.
proc routes::tapped {resistance tap loads} {
    set rises [routes::rises $resistance $tap $loads]
    set total 0.0
    set weighted 0.0
    foreach {x current} $loads rise $rises {
        set total [expr {$total + $current}]
        set weighted [expr {$weighted + $current * $rise}]
    }
    return [expr {$weighted / $total / $total}]
}

# Resistance of the cuts that Magic puts in one contact area.
proc routes::cut {kind width height} {
    variable cut
    variable grid
    if {![dict exists $cut $kind]} {
        routes::fail "no cut resistance for '$kind'"
    }
    routes::positive $width "the width of a $kind area"
    routes::positive $height "the height of a $kind area"
    lassign [dict get $grid $kind] border size spacing
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * int(floor(($side - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    }
    if {$count < 1} {
        routes::fail "a $kind area of $width x $height um holds no cut"
    }
    return [expr {[dict get $cut $kind] / $count}]
}

# A gate finger of poly resistance rpoly fed from both ends, through rbottom and
# rtop, with "" for an end left open. The result is the mean drop along the
# finger for a current drawn evenly from it, over that current.
proc routes::finger {rpoly rbottom rtop} {
    routes::positive $rpoly "the poly resistance"
    if {$rbottom eq "" && $rtop eq ""} {
        routes::fail "a finger needs at least one end fed"
    }
    if {$rtop eq ""} {
        return [expr {[routes::resistance $rbottom] + $rpoly / 3.0}]
    }
    if {$rbottom eq ""} {
        return [expr {[routes::resistance $rtop] + $rpoly / 3.0}]
    }
    set rb [routes::resistance $rbottom]
    set rt [routes::resistance $rtop]

    # No current crosses the point x0 (0 at the bottom, 1 at the top).
    set x0 [expr {($rt + $rpoly / 2.0) / ($rb + $rt + $rpoly)}]
    set x1 [expr {1.0 - $x0}]
    return [expr {$rb * $x0 ** 2 + $rt * $x1 ** 2 + $rpoly * ($x0 ** 3 + $x1 ** 3) / 3.0}]
}

proc routes::resistance {value} {
    if {![string is double -strict $value] || $value < 0} {
        routes::fail "a resistance must be a number of at least 0, not '$value'"
    }
    return $value
}
