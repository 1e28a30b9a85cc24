#!/usr/bin/env tclsh
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] nf.tcl]

namespace eval model {
    variable pi [expr {acos(-1.0)}]
}

# LEAST SQUARES

# Coefficients c that minimise |A c - b|, from the normal equations. Each row of A
# holds the basis functions at one point.
proc model::fit {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        wave::fail "[llength $rows] points for $count coefficients"
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend vector $sum
    }
    return [model::solve $matrix $vector]
}

# Gaussian elimination with partial pivoting.
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            wave::fail "a singular fit"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# Real and imaginary parts of 1 / (re + j im).
proc model::invert {re im} {
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0.0} {
        wave::fail "a zero transfer cannot be inverted"
    }
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# Complex quotient a / b, as {re im}.
proc model::divide {a b} {
    lassign $a ar ai
    lassign [model::invert {*}$b] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# BLOCK FITS
# Every fit takes x = f / reference. A complex record is a list of {f re im}.

# 1 / Hin = a0 + a2 x^2 + j (b1 x + b3 x^3)
proc model::input_network {record reference} {
    set real_rows [set real_values [set imaginary_rows [set imaginary_values {}]]]
    foreach point $record {
        lassign $point f re im
        set x [expr {$f / $reference}]
        lassign [model::invert $re $im] inverse_re inverse_im
        lappend real_rows [list 1.0 [expr {$x * $x}]]
        lappend real_values $inverse_re
        lappend imaginary_rows [list $x [expr {$x ** 3}]]
        lappend imaginary_values $inverse_im
    }
    lassign [model::fit $real_rows $real_values] a0 a2
    lassign [model::fit $imaginary_rows $imaginary_values] b1 b3
    return [dict create IN_A0 $a0 IN_A2 $a2 IN_B1 $b1 IN_B3 $b3]
}

# 1 / Gm = r0 + r2 x^2 + j i1 x, given as gm = 1 / r0 and the others over r0
proc model::core {record reference} {
    set real_rows [set real_values [set imaginary_rows [set imaginary_values {}]]]
    foreach point $record {
        lassign $point f re im
        set x [expr {$f / $reference}]
        lassign [model::invert $re $im] inverse_re inverse_im
        lappend real_rows [list 1.0 [expr {$x * $x}]]
        lappend real_values $inverse_re
        lappend imaginary_rows [list $x]
        lappend imaginary_values $inverse_im
    }
    lassign [model::fit $real_rows $real_values] r0 r2
    lassign [model::fit $imaginary_rows $imaginary_values] i1
    if {$r0 <= 0} {
        wave::fail "the core's fitted transconductance is not positive"
    }
    return [dict create CORE_GM [expr {1.0 / $r0}] CORE_R2 [expr {$r2 / $r0}] CORE_I1 [expr {$i1 / $r0}]]
}

# The tank's admittance: G0 + G2 / x^2 + j (w C - 1 / (w L)); the record is its impedance.
proc model::tank {record reference} {
    variable pi
    set real_rows [set real_values [set imaginary_rows [set imaginary_values {}]]]
    foreach point $record {
        lassign $point f re im
        set x [expr {$f / $reference}]
        lassign [model::invert $re $im] g b
        lappend real_rows [list 1.0 [expr {1.0 / ($x * $x)}]]
        lappend real_values $g
        lappend imaginary_rows [list [expr {$x * $x}] -1.0]
        lappend imaginary_values [expr {$b * $x}]
    }
    lassign [model::fit $real_rows $real_values] g0 g2
    lassign [model::fit $imaginary_rows $imaginary_values] capacitive inductive
    if {$capacitive <= 0 || $inductive <= 0} {
        wave::fail "the tank's fit is not a parallel LC"
    }
    set w [expr {2 * $pi * $reference}]
    return [dict create TANK_G0 $g0 TANK_G2 $g2 TANK_C_F [expr {$capacitive / $w}] TANK_L_H [expr {1.0 / ($inductive * $w)}]]
}

# The core's output admittance: G0 + G2 x^2 + j (w C + B3 x^3)
proc model::output {record reference} {
    variable pi
    set real_rows [set real_values [set imaginary_rows [set imaginary_values {}]]]
    foreach point $record {
        lassign $point f re im
        set x [expr {$f / $reference}]
        lappend real_rows [list 1.0 [expr {$x * $x}]]
        lappend real_values $re
        lappend imaginary_rows [list $x [expr {$x ** 3}]]
        lappend imaginary_values $im
    }
    lassign [model::fit $real_rows $real_values] g0 g2
    lassign [model::fit $imaginary_rows $imaginary_values] b1 b3
    return [dict create OUT_G0 $g0 OUT_G2 $g2 OUT_C_F [expr {$b1 / (2 * $pi * $reference)}] OUT_B3 $b3]
}

# Noise factor as a parabola in x - 1, from the input noise density.
proc model::noise {table temperature reference} {
    set rows [set values {}]
    foreach f [wave::scale $table] density [wave::column $table inoise_spectrum] {
        set offset [expr {$f / $reference - 1.0}]
        lappend rows [list 1.0 $offset [expr {$offset * $offset}]]
        lappend values [nf::factor $density $temperature 50.0]
    }
    lassign [model::fit $rows $values] f0 f1 f2
    return [dict create NF_F0 $f0 NF_F1 $f1 NF_F2 $f2]
}

# The third-order term from a tone sweep: each point is {source amplitude, output
# amplitude}, the first at small signal. The gain is g (1 + 0.75 K3 A^2), fitted
# through the points compressed by less than the limit (dB) against the first.
proc model::compression {points limit} {
    if {[llength $points] < 3} {
        wave::fail "[llength $points] tones, at least three needed"
    }
    lassign [lindex $points 0] small_in small_out
    if {$small_in <= 0 || $small_out <= 0} {
        wave::fail "no small-signal tone"
    }
    set small_gain [expr {$small_out / $small_in}]
    set rows [list [list 1.0 [expr {$small_in * $small_in}]]]
    set values [list $small_gain]
    foreach point [lrange $points 1 end] {
        lassign $point in out
        if {$in <= $small_in || $out <= 0} {
            wave::fail "tone amplitudes must rise from the small-signal one"
        }
        if {abs(20 * log10($out / $in / $small_gain)) > $limit} continue
        lappend rows [list 1.0 [expr {$in * $in}]]
        lappend values [expr {$out / $in}]
    }
    if {[llength $rows] < 3} {
        wave::fail "[expr {[llength $rows] - 1}] tones within $limit dB of small signal, at least two needed"
    }
    lassign [model::fit $rows $values] gain slope
    return [expr {$slope / $gain / 0.75}]
}

# Wake of the core current after the last EN rise: the delay to half the final
# current, then the excess over the final value, fitted as E exp(-t / tau) over the
# points between 1 and 30 % of excess after the peak. The excess takes the sign of
# the largest deviation, because the record's last point can sit in the small step
# that the fast-start switch leaves as it opens.
proc model::wake {table enable current final} {
    set times [wave::scale $table]
    set enables [wave::column $table $enable]
    set currents [wave::column $table $current]
    if {$final <= 0} {
        wave::fail "a final current of $final"
    }
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$enables] + [tcl::mathfunc::min {*}$enables])}]
    set edges [wave::crossings $times $enables $level rise]
    if {![llength $edges]} {
        wave::fail "$enable never rises"
    }
    set edge [lindex $edges end]
    set starts [lmap crossing [wave::crossings $times $currents [expr {0.5 * $final}] rise] {
        if {$crossing < $edge} continue
        set crossing
    }]
    if {![llength $starts]} {
        wave::fail "the current never reaches half its final value after EN"
    }
    set start [lindex $starts 0]

    set peak $start
    set extreme 0.0
    set sign -1.0
    foreach t $times i $currents {
        if {$t < $start} continue
        if {abs($i / $final - 1.0) > $extreme} {
            set extreme [expr {abs($i / $final - 1.0)}]
            set peak $t
            set sign [expr {$i >= $final ? 1.0 : -1.0}]
        }
    }
    set rows [set values {}]
    foreach t $times i $currents {
        if {$t < $peak} continue
        set excess [expr {$sign * ($i / $final - 1.0)}]
        if {$excess < 0.01 || $excess > 0.3} continue
        lappend rows [list 1.0 [expr {($t - $start) * 1e9}]]
        lappend values [expr {log($excess)}]
    }
    if {[llength $rows] < 5} {
        wave::fail "[llength $rows] points on the current's tail, at least five needed"
    }
    lassign [model::fit $rows $values] intercept slope
    if {$slope >= 0} {
        wave::fail "the current does not settle"
    }
    return [dict create WAKE_DELAY_NS [expr {($start - $edge) * 1e9}] \
        WAKE_EXCESS [expr {$sign * exp($intercept)}] WAKE_TAU_NS [expr {-1.0 / $slope}]]
}

# Comparator delay, from the rise of LATCH through its mid-level to CMP's crossing of
# its own, averaged over the given decisions (indices of LATCH rises), each of which
# must move CMP to the level listed with it (1 or 0).
proc model::decide {table latch output decisions} {
    set times [wave::scale $table]
    set latches [wave::column $table $latch]
    set outputs [wave::column $table $output]
    set high [tcl::mathfunc::max {*}$latches]
    set level [expr {0.5 * ($high + [tcl::mathfunc::min {*}$latches])}]
    set rises [wave::crossings $times $latches $level rise]
    set middle [expr {0.5 * ([tcl::mathfunc::max {*}$outputs] + [tcl::mathfunc::min {*}$outputs])}]
    set delays {}
    foreach {index expected} $decisions {
        if {$index >= [llength $rises]} {
            wave::fail "LATCH rises [llength $rises] times, decision $index is missing"
        }
        set rise [lindex $rises $index]
        set next [expr {$index + 1 < [llength $rises] ? [lindex $rises $index+1] : [lindex $times end]}]
        set direction [expr {$expected ? "rise" : "fall"}]
        set edges [lmap t [wave::crossings $times $outputs $middle $direction] {
            if {$t <= $rise || $t >= $next} continue
            set t
        }]
        if {[llength $edges] != 1} {
            wave::fail "CMP does not $direction once after LATCH rise $index"
        }
        lappend delays [expr {([lindex $edges 0] - $rise) * 1e9}]
    }
    return [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
}

# Core current against code, {code current} pairs in A: the fixed part and one step, in mA.
proc model::code {points} {
    set rows [set values {}]
    foreach point $points {
        lassign $point code current
        lappend rows [list 1.0 $code]
        lappend values [expr {$current * 1e3}]
    }
    lassign [model::fit $rows $values] fixed unit
    if {$unit <= 0} {
        wave::fail "the core current does not rise with the code"
    }
    return [dict create FIXED_MA $fixed UNIT_MA $unit]
}

# READING

# Lines 'fit NAME values...' of an ngspice log, as a dict of lists of value lists.
proc model::fits {path} {
    set text [wave::text $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|error:|timestep too small|singular matrix|no convergence} $line]} {
            wave::fail "[file tail $path]: $line"
        }
        if {[lindex $line 0] ne "fit"} continue
        set values [lrange $line 2 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                wave::fail "[file tail $path]: '$line' holds no number"
            }
        }
        dict lappend found [lindex $line 1] $values
    }
    if {![dict exists $found done]} {
        wave::fail "[file tail $path]: the deck did not finish"
    }
    return $found
}

proc model::one {fits name} {
    if {![dict exists $fits $name] || [llength [dict get $fits $name]] != 1} {
        wave::fail "no single 'fit $name' line"
    }
    return [lindex [dict get $fits $name] 0]
}

# {f re im} triples from columns of a table
proc model::complex {table real imaginary} {
    return [lmap f [wave::scale $table] re [wave::column $table $real] im [wave::column $table $imaginary] {
        list $f $re $im
    }]
}

# Value of a complex record at f, which must be one of its points.
proc model::point {record f} {
    foreach point $record {
        if {abs([lindex $point 0] - $f) < 1.0} {
            return [lrange $point 1 2]
        }
    }
    wave::fail "no point at $f Hz"
}

# RUNNING

# Writes a deck from benches/NAME.sp into the run folder with the corner's header and
# netlist, and runs it.
proc model::simulate {root folder name} {
    set source [file join $root benches $name.sp]
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root benches $path]"
        }
        lappend deck $line
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $deck \n]
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        wave::fail "ngspice on $name.sp failed (see [file join $folder $name.log]): $message"
    }
    return [model::fits [file join $folder $name.log]]
}

proc model::main {arguments} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            wave::fail "$name is not set"
        }
    }
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    set reference 900e6

    # ngspice reads its settings from the folder it runs in
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    cd $folder

    # BLOCK RUNS
    set ac [model::simulate $root $folder model_ac]
    model::simulate $root $folder model_tran

    # FITS
    set code [expr {int([lindex [model::one $ac dc_code] 0])}]

    # The exponent fit steps four codes either side of the DC code, and the
    # decisions three, so nearer the DAC's ends those runs are void.
    if {$code < 4 || $code > 27} {
        wave::fail "DC code $code leaves no room for the fits' code steps (4 to 27)"
    }
    set core [lindex [model::one $ac core] 0]
    set parameters [dict create F_REF_HZ $reference DC_CODE $code]

    set table [wave::read model_ac.txt]
    set vgs [model::complex $table vgs_re vgs_im]
    set drain [model::complex $table id_re id_im]
    set gm [lmap v $vgs d $drain {list [lindex $v 0] {*}[model::divide [lrange $d 1 2] [lrange $v 1 2]]}]
    set parameters [dict merge $parameters \
        [model::input_network $vgs $reference] \
        [model::core $gm $reference] \
        [model::tank [model::complex $table ztank_re ztank_im] $reference] \
        [model::output [model::complex [wave::read model_yout.txt] yout_re yout_im] $reference] \
        [model::noise [wave::read model_noise.txt] [wave::number [dict create t $::env(SIGNOFF_TEMP)] t] $reference]]
    set chain [model::complex $table chain_re chain_im]

    set tones {}
    for {set index 0} {$index < 5} {incr index} {
        set tone [wave::read model_tone_$index]
        set times [wave::scale $tone]
        set stop [lindex $times end]
        set start [expr {$stop - 9 / $reference}]
        lappend tones [list [wave::tone $times [wave::column $tone v(src)] $reference $start $stop] \
            [wave::tone $times [wave::column $tone v(rfout)] $reference $start $stop]]
    }
    dict set parameters K3 [model::compression $tones 3.0]

    set parameters [dict merge $parameters [model::wake [wave::read model_wake.txt] v(en) core $core]]
    lassign [dict get $ac transfer] low high
    dict set parameters GAIN_EXPONENT [expr {log([lindex $high 1] / [lindex $low 1]) / log([lindex $high 0] / [lindex $low 0])}]

    set sweep [wave::read model_code.txt]
    set parameters [dict merge $parameters [model::code [lmap c [wave::scale $sweep] i [wave::column $sweep sweep] {list $c $i}]]]
    lassign [model::one $ac half] half_off half_on
    dict set parameters HALF_MA [expr {($half_on - $half_off) * 1e3}]
    lassign [model::one $ac sense] sense_core sense_iref sense_drop reference_drop
    dict set parameters SENSE_RATIO [expr {$sense_core / $sense_iref * $reference_drop / $sense_drop}]

    dict set parameters DECIDE_NS [model::decide [wave::read model_decide.txt] v(flatch) v(fcmp) {1 1 2 0}]

    # MODEL RUN
    set channel [open lna_model_fit.svh w]
    puts $channel "// Generated by scripts/model.tcl from the block runs at $::env(SIGNOFF_CORNER)."
    dict for {name value} $parameters {
        if {$name eq "DC_CODE"} {
            puts $channel "localparam logic \[4:0\] $name = $value;"
        } else {
            puts $channel "localparam real $name = $value;"
        }
        puts "parameter $name $value"
    }
    close $channel
    if {[catch {exec iverilog -g2012 -I $folder -s lna_model_check -o lna_model_check.vvp \
            [file join $root model lna_model.sv] [file join $root model lna_model_check.sv] 2>@1} message]} {
        wave::fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n lna_model_check.vvp 2>@1} output]} {
        wave::fail "the model run failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^model (\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {gain_800_db gain_900_db gain_1000_db iip3_dbm p1db_dbm nf_max_db wake_ns} {
        if {![dict exists $figures $name]} {
            wave::fail "the model printed no $name:\n$output"
        }
    }

    # FIGURES
    foreach f {800 900 1000} {
        lassign [model::point $chain [expr {$f * 1e6}]] re im
        set transistors [expr {20 * log10(hypot($re, $im))}]
        puts [format "transistors gain at %d MHz: %.4f dB, model %.4f dB" $f $transistors [dict get $figures gain_${f}_db]]
        set error($f) [expr {[dict get $figures gain_${f}_db] - $transistors}]
    }
    puts [format "dc_code = %d" $code]
    puts [format "gain_error_db = %.4f" $error(900)]
    puts [format "gain_error_800_db = %.4f" $error(800)]
    puts [format "gain_error_1000_db = %.4f" $error(1000)]
    puts [format "iip3_dbm = %.3f" [dict get $figures iip3_dbm]]
    puts [format "p1db_dbm = %.3f" [dict get $figures p1db_dbm]]
    puts [format "nf_max_db = %.4f" [dict get $figures nf_max_db]]
    puts [format "wake_ns = %.1f" [dict get $figures wake_ns]]
}

wave::run model {model::main $::argv}
