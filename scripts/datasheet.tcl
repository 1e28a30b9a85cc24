#!/usr/bin/env tclsh
package require json
package require csv
package require sha256
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] nf.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval datasheet {
    variable corner_colours {tt #1f77b4 ss_cold #2ca02c ss_hot #d62728 ff_hot #9467bd}
}

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET FAIL} $message
}

proc datasheet::slurp {path} {
    if {![file readable $path]} {
        datasheet::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TOML
# Only what the project's configurations use: tables, arrays of tables, and keys
# holding strings, numbers, booleans, one-line arrays and inline tables.

proc datasheet::toml {path} {
    set entries [list [dict create table "" array 0 values {}]]
    set number 0
    foreach line [split [datasheet::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            lappend entries [dict create table $name array 1 values {}]
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            lappend entries [dict create table $name array 0 values {}]
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            if {[catch {datasheet::toml_value $rest} parsed]} {
                datasheet::fail "$path line $number: $parsed"
            }
            lassign $parsed value rest
            set rest [string trim $rest]
            if {$rest ne "" && [string index $rest 0] ne "#"} {
                datasheet::fail "$path line $number: '$rest' after the value of $key"
            }
            set entry [lindex $entries end]
            if {[dict exists $entry values $key]} {
                datasheet::fail "$path line $number: $key given twice"
            }
            dict set entry values $key $value
            lset entries end $entry
        } else {
            datasheet::fail "$path line $number: cannot read '$line'"
        }
    }
    return $entries
}

# One value from the front of text, as {value rest}.
proc datasheet::toml_value {text} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        set value ""
        set index 1
        while {$index < [string length $text]} {
            set character [string index $text $index]
            if {$character eq "\""} {
                return [list $value [string range $text $index+1 end]]
            }
            if {$character eq "\\"} {
                incr index
                set escaped [string index $text $index]
                switch -- $escaped {
                    n {append value \n}
                    t {append value \t}
                    \" - \\ {append value $escaped}
                    default {datasheet::fail "unknown escape \\$escaped"}
                }
            } else {
                append value $character
            }
            incr index
        }
        datasheet::fail "a string without its closing quote"
    }
    if {$first eq "\[" || $first eq "\{"} {
        set close [expr {$first eq "\[" ? "\]" : "\}"}]
        set items {}
        set text [string trimleft [string range $text 1 end]]
        while {[string index $text 0] ne $close} {
            if {$text eq ""} {
                datasheet::fail "no closing $close"
            }
            if {$first eq "\{"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                    datasheet::fail "an inline table without key = value"
                }
                lappend items $key
            }
            lassign [datasheet::toml_value $text] item text
            lappend items $item
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string trimleft [string range $text 1 end]]
            } elseif {[string index $text 0] ne $close} {
                datasheet::fail "'[string range $text 0 10]' where a comma or $close belongs"
            }
        }
        return [list $items [string range $text 1 end]]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?)(.*)$} $text -> number - - rest]} {
        return [list [string map {_ ""} $number] $rest]
    }
    datasheet::fail "cannot read a value from '$text'"
}

# A configuration with its included files ahead of its own entries, as signoff
# orders the rows of its table.
proc datasheet::config {root path} {
    set entries [datasheet::toml [file join $root $path]]
    set included {}
    if {[dict exists [lindex $entries 0] values include]} {
        foreach part [dict get [lindex $entries 0] values include] {
            lappend included {*}[datasheet::config_entries $root $part]
        }
    }
    set all [concat $included $entries]

    set config [dict create root $root path $path name [file rootname [file tail $path]] kind "" rows {} corners {} \
        drawn {} cells {} benches {}]
    foreach entry $all {
        set values [dict get $entry values]
        switch -- [dict get $entry table] {
            "" {
                if {[dict exists $values kind]} {
                    dict set config kind [dict get $values kind]
                }
            }
            spec {
                set row [dict merge {figure "" min "" max "" unit "" about "" stretch 0 corners {} samples 0 reason ""} $values]
                if {![dict exists $row name]} {
                    datasheet::fail "$path: a \[\[spec\]\] row without a name"
                }
                dict lappend config rows $row
            }
            corner {
                dict lappend config corners [dict merge {res typ cap typ} $values]
            }
            cell {
                dict lappend config cells [dict get $values name]
                if {[dict exists $values layout]} {
                    dict lappend config drawn [dict get $values name]
                }
            }
            library {
                if {[dict exists $values cells]} {
                    dict lappend config cells {*}[dict get $values cells]
                }
                if {[dict exists $values layout]} {
                    dict lappend config drawn {*}[dict get $values cells]
                }
            }
            bench {
                dict set config benches [dict get $values name] $values
            }
        }
    }
    if {![llength [dict get $config rows]]} {
        datasheet::fail "$path: no \[\[spec\]\] row"
    }
    if {![llength [dict get $config corners]]} {
        datasheet::fail "$path: no \[\[corner\]\]"
    }
    dict set config cells [lsort -unique [dict get $config cells]]
    return $config
}

proc datasheet::config_entries {root path} {
    set entries [datasheet::toml [file join $root $path]]
    if {[dict exists [lindex $entries 0] values include]} {
        datasheet::fail "$path: an included file includes another"
    }
    return $entries
}

# THE RUN'S TABLES

# values.csv as a dict of row name to a list of {value where unit netlist}.
proc datasheet::values {path} {
    set lines [split [string trimright [datasheet::slurp $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        datasheet::fail "$path: the header is '[lindex $lines 0]'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            datasheet::fail "$path line $number: [llength $fields] fields, not 5"
        }
        lassign $fields name where value unit netlist
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            datasheet::fail "$path line $number: '$value' is not a number"
        }
        if {$name eq "" || $where eq ""} {
            datasheet::fail "$path line $number: no row or place"
        }
        dict lappend values $name [list $value $where $unit $netlist]
    }
    return $values
}

# table.md as a list of dicts, one a row, in the table's order.
proc datasheet::table {path} {
    set lines [split [string trimright [datasheet::slurp $path] \n] \n]
    set keys {about limit worst unit where least greatest status}
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" \
            || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        datasheet::fail "$path: not signoff's table of rows"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string map [list "\\|" \x01] $line]
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            datasheet::fail "$path line $number: not a table row"
        }
        set fields [lmap field [split $inner |] {string map [list \x01 |] [string trim $field]}]
        if {[llength $fields] != 8} {
            datasheet::fail "$path line $number: [llength $fields] fields, not 8"
        }
        set row [dict create]
        foreach key $keys field $fields {
            dict set row $key $field
        }
        if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} [dict get $row status] -> word schematic stretch]} {
            datasheet::fail "$path line $number: an unknown status '[dict get $row status]'"
        }
        dict set row word $word
        dict set row stretch [expr {$stretch ne ""}]
        foreach key {worst least greatest} {
            set field [dict get $row $key]
            if {$word ne "not measured" && ![string is double -strict $field]} {
                datasheet::fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $row
    }
    return $rows
}

proc datasheet::report {path} {
    if {[catch {json::json2dict [datasheet::slurp $path]} report]} {
        datasheet::fail "$path: $report"
    }
    foreach key {verdict checks inputs} {
        if {![dict exists $report $key]} {
            datasheet::fail "$path: no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        datasheet::fail "$path: no items of the spec check"
    }
    return $report
}

# WORST FIGURE
# The margin to the nearer limit, negative outside, as signoff counts it. The
# worst figure has the smallest margin, and the first of equals is kept.

proc datasheet::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        datasheet::fail "row [dict get $row name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# values: {value where ...} lists; returns the worst of them.
proc datasheet::worst {row values} {
    if {![llength $values]} {
        datasheet::fail "row [dict get $row name] has no figure"
    }
    set worst [lindex $values 0]
    set least [datasheet::margin $row [lindex $worst 0]]
    foreach value [lrange $values 1 end] {
        set margin [datasheet::margin $row [lindex $value 0]]
        if {$margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

proc datasheet::limit_text {row} {
    set words {}
    foreach {word key} {least min most max} {
        if {[dict get $row $key] ne ""} {
            lappend words "at $word [format %.7g [dict get $row $key]]"
        }
    }
    return [expr {[llength $words] ? [join $words ", "] : "no limit"}]
}

# Places a row must have a figure at: its corners (or every corner), and its
# mismatch samples at each. A figure of a drawn cell has no corner.
proc datasheet::places {config row} {
    set figure [dict get $row figure]
    if {[string match *.area_um2 $figure]} {
        return [list "the bounding box of [lindex [split $figure .] 0]"]
    }
    set corners [dict get $row corners]
    if {![llength $corners]} {
        set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    }
    set places {}
    foreach corner $corners {
        if {[dict get $row samples] > 0} {
            for {set sample 1} {$sample <= [dict get $row samples]} {incr sample} {
                lappend places "$corner sample $sample"
            }
        } else {
            lappend places $corner
        }
    }
    return $places
}

proc datasheet::same_figure {a b} {
    return [expr {[format %.5g $a] == [format %.5g $b]}]
}

# WHERE A FIGURE COMES FROM
# Benches that are decks simulate the circuit as the configuration gives it:
# every cell with a layout key is extracted, the rest are schematics. The run's
# netlists folder must agree.

proc datasheet::drawn_check {config run} {
    foreach cell [dict get $config drawn] {
        if {![file exists [file join $run netlists $cell.spice]] || [file exists [file join $run netlists $cell.schematic.spice]]} {
            datasheet::fail "$run: [dict get $config path] gives $cell a layout, but the run simulated its schematic"
        }
    }
}

proc datasheet::source {config row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    set drawn [dict get $config drawn]
    if {$bench in [dict get $config cells]} {
        return "drawn layout of $bench"
    }
    switch -- $bench {
        model {return "model"}
        logic {return "lna_trim RTL and gates with the model, Icarus"}
        flow {return "lna_trim, stock OpenROAD flow"}
    }
    if {![dict exists $config benches $bench deck]} {
        datasheet::fail "[dict get $config path]: row [dict get $row name] names bench $bench, which has no deck"
    }
    set holds [datasheet::holds [file join [dict get $config root] [dict get $config benches $bench deck]]]
    set extracted [lmap cell $drawn {expr {$cell in [dict get $holds blocks] ? $cell : [continue]}}]
    if {![llength $extracted]} {
        return [dict get $holds text]
    }
    return "extracted [join $extracted {, }]; [dict get $holds text]"
}

# What a deck simulates, from the subcircuits that it instantiates: the whole
# macro with the logic's cells, the analog blocks around the RTL in Icarus, the
# analog blocks with the logic held by kit buffers, or the named blocks alone.
proc datasheet::holds {deck} {
    set instances {}
    set text [regsub -all {\n\+} [datasheet::slurp $deck] " "]
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set names [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
            lappend instances [lindex $names end]
        }
    }
    set macro {lna_core lna_feed lna_casc lna_degen lna_tank lna_ref lna_dac lna_comp lna_wake}
    if {"lna_top" in $instances} {
        return [dict create blocks [concat $macro lna_trim] text "every other block schematic, lna_trim's synthesised cells on transistors"]
    }
    if {"lna_trim_cosim" in $instances} {
        return [dict create blocks $macro text "every other analog block schematic, lna_trim's RTL in Icarus through d_cosim"]
    }
    if {"lna_top_held" in $instances} {
        return [dict create blocks $macro text "every other analog block schematic, the logic held by kit buffers"]
    }
    set blocks [lsort -unique [lmap name $instances {expr {[string match lna_* $name] ? $name : [continue]}}]]
    if {![llength $blocks]} {
        datasheet::fail "$deck: instantiates no block of the macro"
    }
    return [dict create blocks $blocks text "[join $blocks { and }] schematic alone"]
}

# PENDING LIST

proc datasheet::pending {path} {
    set keys [dict create]
    foreach line [split [datasheet::slurp $path] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key text]} {
            dict set keys $key [string trim $text]
        }
    }
    return $keys
}

# ROWS OF ONE RUN
# Each row of the configuration against the run's table, values and report.
# The status is signoff's own, and every disagreement between the three files
# stops the datasheet.

proc datasheet::rows {config run pending} {
    set name [dict get $config name]
    set values [datasheet::values [file join $run spec values.csv]]
    set table [datasheet::table [file join $run spec table.md]]
    set report [datasheet::report [file join $run report.json]]
    set rows [dict get $config rows]
    if {[llength $table] != [llength $rows]} {
        datasheet::fail "$run: the table has [llength $table] rows and [dict get $config path] [llength $rows]"
    }
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set notes [dict get $report checks spec notes]
    foreach row_name [dict keys $values] {
        if {$row_name ni [lmap row $rows {dict get $row name}]} {
            datasheet::fail "$run: values.csv has a row $row_name that [dict get $config path] does not"
        }
    }

    set results {}
    foreach row $rows line $table {
        set row_name [dict get $row name]
        set about [expr {[dict get $row about] ne "" ? [dict get $row about] : $row_name}]
        if {[dict get $line about] ne $about || [dict get $line limit] ne [datasheet::limit_text $row]} {
            datasheet::fail "$run: the table's row '[dict get $line about]' ([dict get $line limit]) is not $row_name"
        }
        if {[dict get $line stretch] != [dict get $row stretch]} {
            datasheet::fail "$run: row $row_name is stretch in one file and not in the other"
        }
        set result [dict create name $row_name about $about limit [datasheet::limit_text $row] \
            unit [dict get $row unit] stretch [dict get $row stretch] source [datasheet::source $config $row] \
            worst "" where "" least "" greatest "" status "" reason "" values {}]
        set word [dict get $line word]
        set found [expr {[dict exists $values $row_name] ? [dict get $values $row_name] : {}}]

        if {$word eq "not measured"} {
            if {[llength $found]} {
                datasheet::fail "$run: row $row_name is not measured in the table but has figures"
            }
            set reason ""
            set listed 0
            if {[dict exists $items $row_name]} {
                set reason [dict get $items $row_name text]
                if {[dict exists $items $row_name pending]} {
                    set reason [dict get $items $row_name pending]
                    set listed 1
                }
            }
            foreach note $notes {
                if {[regexp "^stretch row [string map {. \\.} $row_name], not measured: (.*)$" $note -> why]} {
                    set reason $why
                }
            }
            set bench [lindex [split [dict get $row figure] .] 0]
            foreach key [list $name:spec:$row_name $bench] {
                if {[dict exists $pending $key]} {
                    set reason [dict get $pending $key]
                    set listed 1
                }
            }
            if {!$listed} {
                datasheet::fail "$run: row $row_name has no figure and is not pending ($reason)"
            }
            dict set result status pending
            dict set result reason $reason
            lappend results $result
            continue
        }

        foreach place [datasheet::places $config $row] {
            if {$place ni [lmap value $found {lindex $value 1}]} {
                datasheet::fail "$run: row $row_name has no figure at $place"
            }
        }
        set numbers [lmap value $found {lindex $value 0}]
        dict set result values $found
        dict set result least [tcl::mathfunc::min {*}$numbers]
        dict set result greatest [tcl::mathfunc::max {*}$numbers]
        if {![datasheet::same_figure [dict get $result least] [dict get $line least]] \
                || ![datasheet::same_figure [dict get $result greatest] [dict get $line greatest]]} {
            datasheet::fail "$run: row $row_name spans [dict get $result least] to [dict get $result greatest] in values.csv and [dict get $line least] to [dict get $line greatest] in the table"
        }

        if {[dict get $result limit] eq "no limit"} {
            if {$word ne "measured"} {
                datasheet::fail "$run: row $row_name has no limit but is $word"
            }
            dict set result status reported
            if {[llength $found] == 1} {
                dict set result worst [lindex $found 0 0]
                dict set result where [lindex $found 0 1]
            }
            lappend results $result
            continue
        }

        lassign [datasheet::worst $row $found] worst where
        if {![datasheet::same_figure $worst [dict get $line worst]] || $where ne [dict get $line where]} {
            datasheet::fail "$run: row $row_name is worst at $worst ($where) in values.csv and at [dict get $line worst] ([dict get $line where]) in the table"
        }
        set within [expr {[datasheet::margin $row $worst] >= 0}]
        if {$word ni {met missed} || $within != ($word eq "met")} {
            datasheet::fail "$run: row $row_name is $word in the table with its worst figure $worst against [dict get $result limit]"
        }
        if {[dict exists $items $row_name] && ([dict get $items $row_name status] eq "pass") != ($word eq "met")} {
            datasheet::fail "$run: row $row_name is $word in the table and [dict get $items $row_name status] in the report"
        }
        dict set result worst $worst
        dict set result where $where
        dict set result status $word
        if {[dict exists $items $row_name pending]} {
            dict set result reason [dict get $items $row_name pending]
        }
        lappend results $result
    }
    return [dict create rows $results report $report values $values]
}

# THE RUN'S COMMIT
# The report keeps a hash of every input. Each one that git tracks must match
# the named commit, or the run was made from other files.

proc datasheet::clean_path {path} {
    set parts {}
    foreach part [file split $path] {
        if {$part eq ".."} {
            set parts [lrange $parts 0 end-1]
        } elseif {$part ne "."} {
            lappend parts $part
        }
    }
    return [join $parts /]
}

proc datasheet::commit_check {root report commit} {
    if {$commit eq ""} {
        datasheet::fail "no commit named for the run"
    }
    if {[catch {exec git -C $root rev-parse --verify --quiet $commit^{commit}} full]} {
        datasheet::fail "$commit is not a commit of $root"
    }
    set checked 0
    dict for {path hash} [dict get $report inputs] {
        set path [datasheet::clean_path $path]
        if {[catch {exec git -C $root cat-file -e $full:$path}]} {
            continue
        }
        set channel [open "|git -C [list $root] show $full:$path" r]
        fconfigure $channel -translation binary
        set blob [read $channel]
        close $channel
        if {[sha2::sha256 -hex -- $blob] ne $hash} {
            datasheet::fail "the run's $path is not the one of commit $commit"
        }
        incr checked
    }
    if {!$checked} {
        datasheet::fail "no input of the run is tracked at commit $commit"
    }
    return [string range $full 0 6]
}

proc datasheet::run_date {run} {
    return [clock format [file mtime [file join $run report.json]] -format %Y-%m-%d -gmt 1]
}

# CURVES FOR THE PLOTS
# Each curve is read from the bench's own output in the run folder, and its
# figure over the band must be the one that the run reported.

proc datasheet::corner_value {values row corner} {
    foreach value [dict get $values $row] {
        if {[lindex $value 1] eq $corner} {
            return [lindex $value 0]
        }
    }
    datasheet::fail "no $row figure at $corner"
}

proc datasheet::band {frequencies values from to} {
    return [lmap f $frequencies v $values {expr {$f >= $from * 0.999999 && $f <= $to * 1.000001 ? $v : [continue]}}]
}

proc datasheet::ac_curve {path gain_min s11_max} {
    set table [wave::read $path]
    set frequencies [wave::scale $table]
    set gains [wave::column $table gain]
    set reflections [wave::column $table s11]
    set band_gain [tcl::mathfunc::min {*}[datasheet::band $frequencies $gains 800e6 1000e6]]
    set band_s11 [tcl::mathfunc::max {*}[datasheet::band $frequencies $reflections 800e6 1000e6]]
    if {abs($band_gain - $gain_min) > 1e-3 || abs($band_s11 - $s11_max) > 1e-3} {
        datasheet::fail "$path: the curve gives [format %.4f $band_gain] dB and [format %.4f $band_s11] dB over the band, the run $gain_min and $s11_max"
    }
    return [lmap f $frequencies g $gains s $reflections {list [expr {$f / 1e6}] $g $s}]
}

proc datasheet::nf_curve {path temperature nf_max} {
    set table [wave::read $path]
    set points {}
    foreach f [wave::scale $table] density [wave::column $table inoise_spectrum] {
        lappend points [list [expr {$f / 1e6}] [expr {10 * log10([nf::factor $density $temperature 50])}]]
    }
    set worst [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    if {abs($worst - $nf_max) > 1e-3} {
        datasheet::fail "$path: the curve peaks at [format %.4f $worst] dB, the run gives $nf_max"
    }
    return $points
}

# Gain at f of every period from 100 ns before the last enable edge to the end,
# against the source's tone over the last ten periods, as {ns dB} points.
proc datasheet::wake_curve {path f} {
    set table [wave::read $path]
    set times [wave::scale $table]
    set enables [wave::column $table v(en)]
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$enables] + [tcl::mathfunc::min {*}$enables])}]
    set edges [wave::crossings $times $enables $level rise]
    if {![llength $edges]} {
        datasheet::fail "$path: v(en) never rises"
    }
    set edge [lindex $edges end]
    set period [expr {1.0 / $f}]
    set source [wave::tone $times [wave::column $table v(src)] $f [expr {[lindex $times end] - 10 * $period}] [lindex $times end]]
    if {$source <= 0} {
        datasheet::fail "$path: no tone at the source"
    }
    set start [expr {max([lindex $times 0], $edge - 100e-9)}]
    set points {}
    foreach period [wave::periods $times [wave::column $table v(rfout)] $f $start] {
        lassign $period end amplitude
        set gain [expr {$amplitude > 0 ? 20 * log10($amplitude / $source) : -100.0}]
        lappend points [list [expr {($end - 0.5 * (1.0 / $f) - $edge) * 1e9}] [expr {max($gain, -40.0)}]]
    }
    return $points
}

# Every trim record of the run, as {corner sample untrimmed_ma core_ma}, checked
# against the row's figures.
proc datasheet::trim_points {run values} {
    set points {}
    foreach path [lsort -dictionary [glob -nocomplain -directory [file join $run spec trim] */trim.txt]] {
        set folder [file tail [file dirname $path]]
        if {![regexp {^(.+)_sample_([0-9]+)$} $folder -> corner sample]} {
            datasheet::fail "$path: a trim record outside a sample's folder"
        }
        set figures [trim::figures [wave::read $path] 200e-9]
        set reported [datasheet::corner_value $values trim "$corner sample $sample"]
        if {abs([dict get $figures core_ma] - $reported) > 1e-4} {
            datasheet::fail "$path: [format %.4f [dict get $figures core_ma]] mA in the record, $reported mA in the run"
        }
        lappend points [list $corner $sample [dict get $figures untrimmed_ma] [dict get $figures core_ma]]
    }
    set expected [llength [dict get $values trim]]
    if {[llength $points] != $expected} {
        datasheet::fail "$run: [llength $points] trim records for $expected samples in the run"
    }
    return $points
}

# PLOTS

proc datasheet::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        datasheet::fail "gnuplot: $message"
    }
}

proc datasheet::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "]\n
    }
    return "${text}EOD\n"
}

proc datasheet::terminal {path} {
    return "set terminal pngcairo size 800,500 font 'sans,10' noenhanced\nset output '$path'\nset grid\nset key bottom right\n"
}

proc datasheet::plot_ac {path curves} {
    variable corner_colours
    set script [datasheet::terminal $path]
    set gain {}
    set reflection {}
    dict for {corner points} $curves {
        append script [datasheet::datablock ac_$corner $points]
        set colour [dict get $corner_colours $corner]
        lappend gain "\$ac_$corner using 1:2 with lines lw 2 lc rgb '$colour' title '$corner'"
        lappend reflection "\$ac_$corner using 1:3 with lines lw 2 lc rgb '$colour' title '$corner'"
    }
    append script "set multiplot layout 2,1\nset xrange \[600:1200\]\nset object 1 rectangle from 800, graph 0 to 1000, graph 1 behind fc rgb '#eeeeee' fs solid noborder\n"
    append script "set ylabel 'gain (dB)'\nset format x ''\nset key top left\nplot [join $gain {, }], 18 with lines dt 2 lc rgb 'black' title 'limit'\n"
    append script "set ylabel 'S11 (dB)'\nset xlabel 'frequency (MHz)'\nset format x '%g'\nset key bottom right\nplot [join $reflection {, }], -8 with lines dt 2 lc rgb 'black' title 'limit'\nunset multiplot\n"
    datasheet::gnuplot $script
}

proc datasheet::plot_nf {path curves} {
    variable corner_colours
    set script [datasheet::terminal $path]
    set lines {}
    dict for {corner points} $curves {
        append script [datasheet::datablock nf_$corner $points]
        lappend lines "\$nf_$corner using 1:2 with linespoints pt 7 ps 0.6 lw 2 lc rgb '[dict get $corner_colours $corner]' title '$corner'"
    }
    append script "set xlabel 'frequency (MHz)'\nset ylabel 'noise figure (dB)'\nset yrange \[0:4.5\]\nset key bottom right\n"
    append script "plot [join $lines {, }], 4.0 with lines dt 2 lc rgb 'black' title 'limit'\n"
    datasheet::gnuplot $script
}

proc datasheet::plot_wake {path curves} {
    variable corner_colours
    set script [datasheet::terminal $path]
    set panels [dict create settled {} pulse {}]
    dict for {key points} $curves {
        lassign $key corner case
        set name wake_${corner}_$case
        append script [datasheet::datablock $name $points]
        dict lappend panels $case "\$$name using 1:2 with lines lw 1.5 lc rgb '[dict get $corner_colours $corner]' title '$corner'"
    }
    append script "set multiplot layout 2,1\nset xrange \[-50:500\]\nset yrange \[-10:30\]\nset ylabel 'gain at 900 MHz (dB)'\n"
    append script "set arrow 1 from 300, graph 0 to 300, graph 1 nohead dt 2 lc rgb 'black'\nset label 1 'limit' at 305, graph 0.1\n"
    append script "set title 'from a settled power-down'\nset format x ''\nplot [join [dict get $panels settled] {, }]\n"
    append script "set title 'after a 40 ns EN-low pulse'\nset format x '%g'\nset xlabel 'time after EN rises (ns)'\nplot [join [dict get $panels pulse] {, }]\nunset multiplot\n"
    datasheet::gnuplot $script
}

proc datasheet::plot_trim {path points corners} {
    variable corner_colours
    set script [datasheet::terminal $path]
    set lines {}
    set labels {}
    set position 0
    foreach corner $corners {
        set rows [lmap point $points {expr {[lindex $point 0] eq $corner ? [list [expr {$position + 0.04 * ([lindex $point 1] - 5.5)}] [lindex $point 2] [lindex $point 3]] : [continue]}}]
        append script [datasheet::datablock trim_$corner $rows]
        set colour [dict get $corner_colours $corner]
        lappend lines "\$trim_$corner using 1:2 with points pt 6 ps 1 lc rgb '$colour' notitle" \
            "\$trim_$corner using 1:3 with points pt 7 ps 1 lc rgb '$colour' notitle"
        lappend labels "'$corner' $position"
        incr position
    }
    append script "set xrange \[-0.6:[expr {$position - 0.4}]\]\nset xtics ([join $labels {, }])\nset ylabel 'core current (mA)'\n"
    append script "set yrange \[1.6:2.5\]\nset object 1 rectangle from graph 0, first 1.9 to graph 1, first 2.1 behind fc rgb '#e8f4e8' fs solid noborder\n"
    append script "set label 1 'open: code 16 before the search; filled: after it; band: 1.9 to 2.1 mA' at graph 0.02, graph 0.96\n"
    append script "plot [join $lines {, }]\n"
    datasheet::gnuplot $script
}

proc datasheet::plot_layout {root gds path} {
    if {![file readable $gds]} {
        datasheet::fail "$gds: no such file"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python [file join $root scripts layout_picture.py] $gds $path 800 300 2>@1} message]} {
        datasheet::fail "the layout plot: $message"
    }
}

# DOCUMENT

proc datasheet::figure {value} {
    if {$value eq ""} {
        return ""
    }
    return [string map {e+0 e+ e-0 e-} [format %.4g $value]]
}

proc datasheet::cell {text} {
    return [string map {| \\|} $text]
}

proc datasheet::row_lines {results} {
    set lines [list "| row | limit | worst | unit | where | source | status |" "|---|---|---|---|---|---|---|"]
    foreach result $results {
        set worst [datasheet::figure [dict get $result worst]]
        set where [dict get $result where]
        set status [dict get $result status]
        switch -- $status {
            reported {
                if {$worst eq ""} {
                    set worst "[datasheet::figure [dict get $result least]] to [datasheet::figure [dict get $result greatest]]"
                    set where "every corner and sample"
                }
            }
            pending {
                set status "not measured, pending: [dict get $result reason]"
            }
            missed {
                set status [expr {[dict get $result reason] eq "" ? "MISSED" : "MISSED, pending: [dict get $result reason]"}]
            }
        }
        lappend lines "| [datasheet::cell [dict get $result about]] | [dict get $result limit] | $worst | [dict get $result unit] | $where | [dict get $result source] | [datasheet::cell $status] |"
    }
    return $lines
}

# The gate coil and the pad load of the match, from the board file that every
# top-level bench includes.
proc datasheet::board {root} {
    set path [file join $root benches board.inc]
    set text [datasheet::slurp $path]
    if {![regexp -line {^\.subckt rf_feed A RFIN\n(?:.*\n)*?l1 A loss ([0-9.]+)n\nr1 loss RFIN ([0-9.]+)\n} $text -> inductance resistance]} {
        datasheet::fail "$path: no gate coil (l1 and r1) in rf_feed"
    }
    if {![regexp -line {^cpad RFIN 0 ([0-9.]+)f$} $text -> pad]} {
        datasheet::fail "$path: no pad load (cpad) in rf_pad"
    }
    set quality [expr {2 * acos(-1) * 900e6 * $inductance * 1e-9 / $resistance}]
    return [dict create lg_nh $inductance lg_q [format %.0f $quality] pad_ff $pad]
}

proc datasheet::pin_check {root} {
    set text [datasheet::slurp [file join $root spice lna_top.spice]]
    set text [string map {"\n+" " "} $text]
    if {![regexp -line {^\.subckt lna_top (.*)$} $text -> pins]} {
        datasheet::fail "spice/lna_top.spice: no .subckt lna_top"
    }
    set listed {}
    foreach row [datasheet::pins] {
        foreach pin [split [string map {", " ,} [lindex $row 0]] ,] {
            if {[regexp {^(\w+)\[([0-9]+):([0-9]+)\]$} $pin -> base high low]} {
                for {set bit $low} {$bit <= $high} {incr bit} {
                    lappend listed $base$bit
                }
            } else {
                lappend listed $pin
            }
        }
    }
    if {[lsort $listed] ne [lsort $pins]} {
        datasheet::fail "the datasheet's pins ([lsort $listed]) are not those of lna_top ([lsort $pins])"
    }
}

proc datasheet::pins {} {
    return {
        {{VDD, VDDD, VSS} supply {analog and logic supplies, 1.62 to 1.98 V}}
        {RFIN input {RF, after the off-chip gate coil, DC-blocked by Cc, with the pad and ESD load that the match is designed for (Board and pad)}}
        {RFOUT output {mixer node, loaded by 50 fF}}
        {EN input {1 is on, 0 is power-down, seen by the logic through a two-flop synchroniser}}
        {IREF input {tester reference, 100 uA drawn from the pin during a search, at most 30 pF}}
        {TRIM_CLK input {10 MHz tester clock}}
        {TRIM_START input {rising edge starts a search while EN is high}}
        {RST_N input {logic reset, sets CODE to 16 unless CODE_LOAD is high; hold low at every power-up until the supplies are up, with CODE_LOAD high, as the logic has no power-on reset and a busy state blocks CODE_LOAD}}
        {{CODE_IN[4:0], CODE_LOAD} input {a stored code, loaded with no clock}}
        {{CODE[4:0]} output {trim code}}
        {{TRIM_DONE, TRIM_FAIL} output {search ended normally, or was refused, aborted or ran to 0 or 31}}
    }
}

proc datasheet::document {runs plots missing} {
    set main [lindex $runs 0]
    set lines {}
    set commands [join [lmap run $runs {format "`signoff run %s`" [dict get $run config path]}] " and "]
    set verdicts [join [lmap run $runs {format "%s %s" [dict get $run config name] [dict get $run result report verdict]}] ", "]
    set generator [expr {[llength $missing] ? "`tclsh scripts/datasheet.tcl -commit [dict get $main commit] -incomplete 1`, as `make datasheet` fails on these runs," : "`make datasheet` (scripts/datasheet.tcl)"}]
    lappend lines "# lawake-lna datasheet" "" \
        "Generated by $generator from the runs $commands at commit [dict get $main commit], dated [dict get $main date] (verdicts: $verdicts). Edit the generator, not this file." ""
    if {[llength $missing]} {
        lappend lines "This datasheet is incomplete, because these inputs are missing:" ""
        foreach item $missing {
            lappend lines "- $item"
        }
        lappend lines ""
    }

    lappend lines "lawake-lna is a trimmed 900 MHz low-noise amplifier hard macro on SKY130 for a duty-cycled sub-GHz receiver. The core is an inductively degenerated cascode stage on nfet_01v8 biased at 2.0 mA, with a MIM capacitor (Cex) across the input device's gate and source so that the 50 ohm match and a low noise figure are reached together at that current. A 1:10 replica mirror fed by a 5-bit current DAC on a bandgap-type reference sets the bias. A successive-approximation search in logic trims it against the tester's 100 uA on IREF, and a one-shot shorts the bias resistor while the macro wakes, so that the gain is within 1 dB of its final value at most 300 ns after EN rises." ""

    lappend lines "## Block diagram" "" "```" \
        { 50 ohm -- Lg (Q 30, off chip) -- RFIN -- lna_feed --+-- lna_core: M1 / M2 cascode -- RFOUT -- lna_tank -- VDD} \
        {                                          (Cc, Rb)    |   Cex g-s, Ls to VSS (lna_degen)      +-- 50 fF mixer} \
        {                                                      |} \
        { lna_ref -- IU --> lna_dac (CODE, HALF, BOOST) --> Mr replica (1:10), Ms sense copy --+} \
        { lna_casc -- VCAS                                                                     |} \
        { lna_wake (EN, READY) --> fast-start switch, boost                                   |} \
        {                                      IREF -- Rs2 --+-- lna_comp <-- Rs1 -- Ms ------+} \
        {                                                    +--> CMP --> lna_trim --> CODE[4:0], TRIM_DONE, TRIM_FAIL} \
        "```" ""

    lappend lines "## Pins" "" "| pin | direction | function |" "|---|---|---|"
    foreach row [datasheet::pins] {
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""

    set corners [dict get $main config corners]
    set supplies [lmap corner $corners {dict get $corner vdd}]
    set temperatures [lmap corner $corners {dict get $corner temp}]
    set board [datasheet::board [dict get $main config root]]
    lappend lines "## Board and pad" "" \
        "The input match is designed for the parts below, which every top-level bench carries (benches/board.inc). The mixer input on RFOUT is 50 fF." "" \
        "| part | value |" "|---|---|" \
        "| gate coil Lg, off chip, in the 50 ohm line ahead of RFIN | [dict get $board lg_nh] nH, Q [dict get $board lg_q] at 900 MHz |" \
        "| pad and ESD load on RFIN | [dict get $board pad_ff] fF |" ""

    lappend lines "## Operating conditions" "" \
        "VDD and VDDD run from [tcl::mathfunc::min {*}$supplies] to [tcl::mathfunc::max {*}$supplies] V and the temperature from [tcl::mathfunc::min {*}$temperatures] to [tcl::mathfunc::max {*}$temperatures] C. Every row is judged at the corners below, unless the row names its own." "" \
        "| corner | process | VDD and VDDD (V) | temperature (C) | resistors | capacitors |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [dict get $corner res] | [dict get $corner cap] |"
    }
    lappend lines ""

    lappend lines "## Performance" "" \
        "Each figure is the worst over the row's corners and mismatch samples, and each limit is the specification's. The status is the run's own: met, MISSED, or not measured with the reason that the pending list gives. Stretch rows gate nothing." ""
    foreach run $runs {
        set results [dict get $run result rows]
        set binding [lmap result $results {expr {![dict get $result stretch] ? $result : [continue]}}]
        set stretch [lmap result $results {expr {[dict get $result stretch] ? $result : [continue]}}]
        lappend lines "### Rows of [dict get $run config path]" "" {*}[datasheet::row_lines $binding] ""
        if {[llength $stretch]} {
            lappend lines "Stretch and reported rows:" "" {*}[datasheet::row_lines $stretch] ""
        }
    }
    set drawn [dict get $main config drawn]
    set cells {}
    set cosim {}
    dict for {bench values} [dict get $main config benches] {
        if {[dict exists $values deck]} {
            set text [dict get [datasheet::holds [file join [dict get $main config root] [dict get $values deck]]] text]
            if {[string match *synthesised* $text]} {
                lappend cells $bench
            } elseif {[string match *d_cosim* $text]} {
                lappend cosim $bench
            }
        }
    }
    lappend lines "The source of each circuit figure names what its bench's deck holds. [join $drawn {, }] is its extracted layout wherever the deck holds it, because [dict get $main config path] gives it a layout and the run's netlists show the extraction in place, and every other analog block is its schematic. The logic is held still by kit buffers where it does nothing, runs as its RTL in Icarus through d_cosim in the [join $cosim {, }] bench, and runs as its synthesised cells on transistors only in the [join $cells {, }] benches. signoff words a row \"met on the schematic\" because those blocks are not drawn. Rows of the model and the logic name their own source." ""

    set model {}
    foreach result [dict get $main result rows] {
        if {[dict get $result name] in {iip3 p1db}} {
            lappend model $result
        }
    }
    lappend lines "## Linearity from the model" "" \
        "IIP3 and P1dB come from the real-number model at each corner, with its parameters fitted from that corner's benches. They are reported, not judged." "" \
        "| figure | [join [lmap corner $corners {dict get $corner name}] { | }] |" "|---[string repeat |--- [llength $corners]]|"
    foreach result $model {
        set cells {}
        foreach corner $corners {
            set cell [expr {[dict get $result status] eq "pending" ? "pending" : ""}]
            foreach value [dict get $result values] {
                if {[lindex $value 1] eq [dict get $corner name]} {
                    set cell [datasheet::figure [lindex $value 0]]
                }
            }
            lappend cells $cell
        }
        lappend lines "| [dict get $result about] ([dict get $result unit]) | [join $cells { | }] |"
    }
    lappend lines ""
    foreach result $model {
        if {[dict get $result status] eq "pending"} {
            lappend lines "[string toupper [dict get $result name]] is not measured in this run: [dict get $result reason]." ""
        }
    }

    foreach result [dict get $main result rows] {
        if {[dict get $result name] eq "area"} {
            lappend lines "## Area" "" "The drawn lna_core is [format %.0f [dict get $result worst]] um2 ([dict get $result where]). The coils, the feed, the reference, the DAC, the comparator, the wake logic and lna_trim are outside it." ""
        }
    }

    lappend lines "## Plots" "" "Every plot is drawn from the bench output in the run folders of the runs above."
    foreach {key title text} {
        ac "Gain and S11" "Voltage gain from the source's open-circuit voltage to RFOUT, and S11 in 50 ohm, at the four corners (ac bench). The band of 800 to 1000 MHz is shaded."
        nf "Noise figure" "Noise figure from .noise with coil loss at the four corners, with the source noise referred to 290 K (noise bench)."
        wake "Wake-up" "Gain at 900 MHz of each RF period after EN rises, from a settled power-down and after a 40 ns EN-low pulse (wakeup bench). At the slow corners the fast-start switch opens after the 300 ns mark, and its release leaves a brief 900 MHz transient at RFOUT while the gain stays within 1 dB."
        trim "Trim" "Core current of each mismatch sample before the search (code 16) and after it (trim bench)."
        layout "Layout of lna_core" "The drawn core from build/layout/lna_core.gds, rendered with the kit's layer properties."
    } {
        lappend lines "" "### $title" "" $text ""
        if {[dict exists $plots $key]} {
            lappend lines "!\[$title\]([dict get $plots $key])"
        } else {
            lappend lines "Not drawn, because its input is missing (see the top of this file)."
        }
    }
    return [join $lines \n]\n
}

# MAIN

proc datasheet::main {arguments} {
    set options [dict create -root . -configs {signoff/lna.toml signoff/lna_core.toml} -runs build/signoff \
        -pending signoff/pending -commit "" -gds build/layout/lna_core.gds -out doc/datasheet.md -plots doc/plots -incomplete 0]
    if {[llength $arguments] % 2} {
        datasheet::fail "options come in pairs: [dict keys $options]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            datasheet::fail "unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set root [file normalize [dict get $options -root]]
    set pending [datasheet::pending [file join $root [dict get $options -pending]]]

    # TABLES
    set runs {}
    foreach path [dict get $options -configs] {
        set config [datasheet::config $root $path]
        set folder [file join $root [dict get $options -runs] [dict get $config name]]
        if {![file exists [file join $folder report.json]]} {
            datasheet::fail "no finished run of $path in [file join [dict get $options -runs] [dict get $config name]] (signoff run $path writes it)"
        }
        datasheet::drawn_check $config $folder
        set result [datasheet::rows $config $folder $pending]
        set commit [datasheet::commit_check $root [dict get $result report] [dict get $options -commit]]
        lappend runs [dict create config $config folder $folder result $result commit $commit date [datasheet::run_date $folder]]
    }
    set main [lindex $runs 0]
    set folder [dict get $main folder]
    set values [dict get $main result values]
    set corners [lmap corner [dict get $main config corners] {dict get $corner name}]
    set temperatures [dict create {*}[concat {*}[lmap corner [dict get $main config corners] {list [dict get $corner name] [dict get $corner temp]}]]]

    # CURVES
    # Every input is read and checked before anything is written. A plot whose
    # input files are absent is left out only with -incomplete.
    set missing {}
    set inputs [dict create]
    foreach corner $corners {
        dict lappend inputs ac [file join spec ac $corner ac.txt]
        dict lappend inputs nf [file join spec noise $corner noise.txt]
        foreach case {settled pulse} {
            dict lappend inputs wake [file join spec wakeup $corner wake_$case.txt]
        }
    }
    dict set inputs trim {}
    if {![llength [glob -nocomplain -directory [file join $folder spec trim] */trim.txt]]} {
        dict set inputs trim [list [file join spec trim * trim.txt]]
    }
    set drawable {}
    foreach key {ac nf wake trim} {
        set absent [lmap path [dict get $inputs $key] {expr {[file exists [file join $folder $path]] ? [continue] : $path}}]
        if {[llength $absent]} {
            lappend missing "the $key plot's input [join $absent {, }] in [file join [dict get $options -runs] [dict get $main config name]]"
        } else {
            lappend drawable $key
        }
    }
    set gds [file join $root [dict get $options -gds]]
    if {[file readable $gds]} {
        lappend drawable layout
    } else {
        lappend missing "the layout [dict get $options -gds]"
    }
    datasheet::pin_check $root
    if {[llength $missing] && ![dict get $options -incomplete]} {
        datasheet::fail "missing [join $missing {; }]"
    }

    set curves [dict create]
    foreach corner $corners {
        if {"ac" in $drawable} {
            dict set curves ac $corner [datasheet::ac_curve [file join $folder spec ac $corner ac.txt] \
                [datasheet::corner_value $values gain $corner] [datasheet::corner_value $values s11 $corner]]
        }
        if {"nf" in $drawable} {
            dict set curves nf $corner [datasheet::nf_curve [file join $folder spec noise $corner noise.txt] \
                [dict get $temperatures $corner] [datasheet::corner_value $values nf $corner]]
        }
        foreach case {settled pulse} {
            if {"wake" in $drawable} {
                dict set curves wake [list $corner $case] [datasheet::wake_curve [file join $folder spec wakeup $corner wake_$case.txt] 900e6]
            }
        }
    }
    if {"trim" in $drawable} {
        dict set curves trim [datasheet::trim_points $folder $values]
    }

    # PLOTS
    set plot_folder [file join $root [dict get $options -plots]]
    set out [file join $root [dict get $options -out]]
    file mkdir $plot_folder [file dirname $out]
    set relative [string range [file normalize $plot_folder] [string length [file normalize [file dirname $out]]]+1 end]
    set plots [dict create]
    foreach key $drawable {
        set path [file join $plot_folder [expr {$key eq "layout" ? "lna_core_layout" : $key}].png]
        switch -- $key {
            ac {datasheet::plot_ac $path [dict get $curves ac]}
            nf {datasheet::plot_nf $path [dict get $curves nf]}
            wake {datasheet::plot_wake $path [dict get $curves wake]}
            trim {datasheet::plot_trim $path [dict get $curves trim] $corners}
            layout {datasheet::plot_layout $root $gds $path}
        }
        dict set plots $key $relative/[file tail $path]
    }

    # DOCUMENT
    set channel [open $out w]
    puts -nonewline $channel [datasheet::document $runs $plots $missing]
    close $channel
    puts "datasheet: wrote [dict get $options -out] and [dict size $plots] plots in [dict get $options -plots]"
    foreach item $missing {
        puts "datasheet: incomplete, missing $item"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "datasheet.tcl"} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
