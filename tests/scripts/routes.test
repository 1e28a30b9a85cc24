package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout routes.tcl]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

test routes-1 {one piece is its squares times the layer's sheet} -body {
    list [routes::piece m3 10 1] [routes::piece m1 10 1] [routes::piece m5 2 4]
} -result {0.47 1.25 0.0145}

test routes-2 {stacked metals conduct in parallel} -body {
    near [routes::stack {m4 2 m5 2}] [expr {1.0 / (2 / 0.047 + 2 / 0.029)}]
} -result 1

test routes-3 {one load: the whole run; two loads either side: half} -body {
    list [near [routes::tapped 0.01 0 {5 1e-3}] 0.05] [near [routes::tapped 0.01 0 {-5 1e-3 5 1e-3}] 0.025]
} -result {1 1}

test routes-4 {loads at 1 and 2 um share the first um: 1.25 um of bus, on either side of the tap} -body {
    list [near [routes::tapped 1.0 0 {1 1 2 1}] 1.25] [near [routes::tapped 1.0 0 {-2 1 -1 1}] 1.25] \
        [near [routes::tapped 1.0 10 {11 1 12 1}] 1.25]
} -result {1 1 1}

test routes-5 {unequal currents weigh the far load more when it draws more, in either order} -body {
    # near 1 A at 1 um, far 3 A at 2 um: rises 4 and 7, mean (4 + 21) / 4
    set expected [expr {25.0 / 4 / 4}]
    list [near [routes::tapped 1.0 0 {1 1 2 3}] $expected] [near [routes::tapped 1.0 0 {2 3 1 1}] $expected] \
        [near [routes::tapped 1.0 0 {1 3 2 1}] [expr {(3 * 4 + 1 * 5) / 4.0 / 4}]]
} -result {1 1 1}

test routes-6 {a load on the tap adds current but no rise} -body {
    # rises 0 and 2 V at 1 A each: a mean of 1 V for 2 A
    near [routes::tapped 1.0 0 {0 1 2 1}] 0.5
} -result 1

test routes-6b {each load's own rise, in the order given, either side of the tap} -body {
    # 1 A at 1 um and 3 A at 2 um: the first um carries 4 A, the second 3 A
    list [routes::rises 1.0 0 {1 1 2 3}] [routes::rises 1.0 0 {2 3 1 1}] [routes::rises 1.0 0 {-1 1 2 3}]
} -result {{4.0 7.0} {7.0 4.0} {1.0 6.0}}

test routes-6c {a garbled place or a missing current fails} -body {
    list [catch {routes::rises 1.0 0 {one 1}}] [catch {routes::rises 1.0 0 {1}}] [catch {routes::rises 0 0 {1 1}}]
} -result {1 1 1}

test routes-7 {an unknown layer fails} -body {
    routes::piece li 1 1
} -returnCodes error -result {no sheet resistance for layer 'li'}

test routes-8 {a zero width or a garbled length fails} -body {
    list [catch {routes::piece m2 1 0} first] $first [catch {routes::piece m2 x 1} second] $second
} -result {1 {the width of a m2 piece must be a positive number, not '0'} 1 {the length of a m2 piece must be a positive number, not 'x'}}

test routes-9 {loads must come in pairs with positive currents} -body {
    list [catch {routes::tapped 1.0 0 {1 1 2}}] [catch {routes::tapped 1.0 0 {1 -1}}] [catch {routes::tapped 1.0 0 {}}]
} -result {1 1 1}

test routes-10 {Magic's cuts: one licon in its own square, grids of via1 and via4 in larger areas} -body {
    # via1 has a 0.055 border, 0.15 cuts and 0.17 spaces, so 2.0 x 0.3 um holds 6 by 1;
    # via4 has 0.19, 0.8 and 0.8, so 1.6 x 3.2 um holds 1 by 2
    list [routes::cut licon 0.17 0.17] [near [routes::cut via1 2.0 0.3] [expr {4.5 / 6}]] \
        [near [routes::cut via1 0.3 2.0] [expr {4.5 / 6}]] [near [routes::cut via4 1.6 3.2] [expr {0.38 / 2}]]
} -result {152.0 1 1 1}

test routes-10b {an area too small for a cut fails} -body {
    routes::cut via1 0.2 2.0
} -returnCodes error -result {a via1 area of 0.2 x 2.0 um holds no cut}

test routes-11 {a finger fed at one end is its end plus a third of its poly, whichever end is fed} -body {
    list [near [routes::finger 600 100 ""] 300] [near [routes::finger 600 "" 100] 300]
} -result {1 1}

test routes-12 {a finger fed equally at both ends is half an end plus a twelfth of its poly} -body {
    near [routes::finger 600 100 100] [expr {50 + 50}]
} -result 1

test routes-13 {unequal ends give the same in either order, between the two one-end cases} -body {
    set first [routes::finger 600 100 300]
    set second [routes::finger 600 300 100]
    list [near $first $second] [expr {$first > [routes::finger 600 100 100]}] [expr {$first < [routes::finger 600 100 ""]}]
} -result {1 1 1}

test routes-14 {an open finger or a negative end fails} -body {
    list [catch {routes::finger 600 "" ""} first] $first [catch {routes::finger 600 -1 100}] [catch {routes::finger 0 1 1}]
} -result {1 {a finger needs at least one end fed} 1 1}

test routes-15 {an unknown cut fails} -body {
    routes::cut via9 1 1
} -returnCodes error -result {no cut resistance for 'via9'}

cleanupTests
