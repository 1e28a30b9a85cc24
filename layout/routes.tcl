namespace eval routes {
    # typical sheet resistance, ohm per square
    variable sheet [dict create m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029]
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

# A bus of r ohm per um fed at x = tap, with loads {x current ...} along it.
# The result is the current-weighted mean rise of the loads over the tap,
# divided by the whole current: the one resistance that lifts their mean source
# by the same amount.
proc routes::tapped {resistance tap loads} {
    routes::positive $resistance "the bus resistance per um"
    if {![string is double -strict $tap]} {
        routes::fail "the tap must be a number, not '$tap'"
    }
    if {![llength $loads] || [llength $loads] % 2} {
        routes::fail "loads are pairs of place and current, not '$loads'"
    }
    set total 0.0
    foreach {x current} $loads {
        if {![string is double -strict $x]} {
            routes::fail "a load's place must be a number, not '$x'"
        }
        set total [expr {$total + [routes::positive $current "a load's current"]}]
    }

    # Each load rises by the bus from the tap to it, times the current that
    # passes each piece on the way: all loads at or beyond that piece.
    set weighted 0.0
    foreach {x current} $loads {
        set rise 0.0
        foreach {other drawn} $loads {
            if {($other - $tap) * ($x - $tap) <= 0} continue
            set shared [expr {min(abs($x - $tap), abs($other - $tap))}]
            set rise [expr {$rise + $resistance * $shared * $drawn}]
        }
        set weighted [expr {$weighted + $current * $rise}]
    }
    return [expr {$weighted / $total / $total}]
}
