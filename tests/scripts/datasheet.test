package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts datasheet.tcl]

# The full case holds the tables of a whole sign-off run with figures for the
# model, logic and flow rows as well, so that every locked row has one.
set full [file join $root tests cases datasheet full]

proc row {args} {
    return [dict merge {name r figure b.x min "" max "" unit "" about "" stretch 0 corners {} samples 0 reason ""} $args]
}

# A copy of the full case in the temporary folder, with text replaced in its files.
proc edited_case {name edits} {
    global full
    set folder [makeDirectory $name]
    foreach item [glob -directory $full *] {
        file copy $item $folder
    }
    foreach {path from to} $edits {
        set channel [open [file join $folder $path]]
        set text [read $channel]
        close $channel
        if {[string first $from $text] < 0} {
            error "no '$from' in $path"
        }
        set channel [open [file join $folder $path] w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
    }
    return $folder
}

proc case_rows {folder {config signoff/lna.toml}} {
    global root
    set config [datasheet::config $root $config]
    return [datasheet::rows $config [file join $folder [dict get $config name]] [dict create]]
}

proc status_of {result name} {
    foreach row [dict get $result rows] {
        if {[dict get $row name] eq $name} {
            return [list [dict get $row status] [dict get $row worst] [dict get $row where]]
        }
    }
    return "no row $name"
}

# TOML

test datasheet-toml-1 {the locked limits give rows in order, with their corners} -body {
    set config [datasheet::config $root signoff/lna.toml]
    set rows [dict get $config rows]
    list [llength $rows] [dict get [lindex $rows 0] name] [dict get [lindex $rows 0] min] \
        [dict get [lindex $rows end] name] [lmap corner [dict get $config corners] {dict get $corner name}] \
        [dict get [lindex [dict get $config corners] 1] res] [dict get [lindex [dict get $config corners] 0] params] \
        [dict get $config drawn] [dict get $config kind]
} -result {33 gain 18 model_gain_1000 {tt ss_cold ss_hot ff_hot} high {vddd 1.8} lna_core models}

test datasheet-toml-2 {strings, numbers, arrays and inline tables} -body {
    set path [makeFile "a = \"x \\\"y\\\" # z\" # note\n\[\[spec\]\]\nb = -1.5e-3\nc = \[\"p\", \"q\",\]\nd = { e = 1_000, f = true }\n" toml2.toml]
    set entries [datasheet::toml $path]
    list [dict get [lindex $entries 0] values a] [dict get [lindex $entries 1] values]
} -result {{x "y" # z} {b -1.5e-3 c {p q} d {e 1000 f 1}}}

test datasheet-toml-3 {a line that is not TOML fails} -body {
    datasheet::toml [makeFile "\[\[spec\]\]\nname = \"gain\"\nmin 18\n" toml3.toml]
} -returnCodes error -match glob -result {*line 3: cannot read*}

test datasheet-toml-4 {an unclosed string fails} -body {
    datasheet::toml [makeFile "name = \"gain\n" toml4.toml]
} -returnCodes error -match glob -result {*line 1: a string without its closing quote*}

test datasheet-toml-5 {a missing file fails} -body {
    datasheet::toml [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result {*no such file*}

# THE RUN'S TABLES

test datasheet-values-1 {values.csv rows in order} -body {
    set path [makeFile "row,where,value,unit,netlist\ngain,tt,23.05,dB,schematic\ngain,\"ss_cold\",-1e-3,dB,layout\ntrim,tt sample 2,2.0017,mA,schematic\n" values1.csv]
    datasheet::values $path
} -result {gain {{23.05 tt dB schematic} {-1e-3 ss_cold dB layout}} trim {{2.0017 {tt sample 2} mA schematic}}}

test datasheet-values-2 {a field that is not a number fails} -body {
    datasheet::values [makeFile "row,where,value,unit,netlist\ngain,tt,2x3,dB,schematic\n" values2.csv]
} -returnCodes error -match glob -result {*line 2: '2x3' is not a number*}

test datasheet-values-3 {a short line fails} -body {
    datasheet::values [makeFile "row,where,value,unit,netlist\ngain,tt,23\n" values3.csv]
} -returnCodes error -match glob -result {*line 2: 3 fields, not 5*}

test datasheet-values-4 {another header fails} -body {
    datasheet::values [makeFile "name,where,value\ngain,tt,23\n" values4.csv]
} -returnCodes error -match glob -result {*the header is*}

test datasheet-values-5 {nan fails} -body {
    datasheet::values [makeFile "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n" values5.csv]
} -returnCodes error -match glob -result {*'nan' is not a number*}

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

test datasheet-table-1 {table rows, with an escaped bar and a stretch row} -body {
    set path [makeFile "$header| a \\| b | at most 4 | 2.9 | dB | ss_hot | 1.8 | 2.9 | met on the schematic |\n| c | no limit |  | dBm |  |  |  | not measured (stretch) |\n" table1.md]
    lmap row [datasheet::table $path] {list [dict get $row about] [dict get $row where] [dict get $row word] [dict get $row stretch]}
} -result {{{a | b} ss_hot met 0} {c {} {not measured} 1}}

test datasheet-table-2 {an unknown status fails} -body {
    datasheet::table [makeFile "$header| a | at most 4 | 2.9 | dB | tt | 2.9 | 2.9 | passed |\n" table2.md]
} -returnCodes error -match glob -result {*unknown status 'passed'*}

test datasheet-table-3 {a row with a field left out fails} -body {
    datasheet::table [makeFile "$header| a | at most 4 | 2.9 | dB | tt | 2.9 | met |\n" table3.md]
} -returnCodes error -match glob -result {*7 fields, not 8*}

test datasheet-table-4 {a measured row without a number fails} -body {
    datasheet::table [makeFile "$header| a | at most 4 | two | dB | tt | 2.9 | 2.9 | met |\n" table4.md]
} -returnCodes error -match glob -result {*'two' is not a number*}

# WORST FIGURE

test datasheet-worst-1 {a lower limit picks the lowest, in both orders} -body {
    set gain [row min 18]
    list [datasheet::worst $gain {{23.5 tt} {21.4 ss_hot}}] [datasheet::worst $gain {{21.4 ss_hot} {23.5 tt}}]
} -result {{21.4 ss_hot} {21.4 ss_hot}}

test datasheet-worst-2 {an upper limit picks the highest, in both orders} -body {
    set nf [row max 4.0]
    list [datasheet::worst $nf {{1.8 ss_cold} {2.9 ss_hot}}] [datasheet::worst $nf {{2.9 ss_hot} {1.8 ss_cold}}]
} -result {{2.9 ss_hot} {2.9 ss_hot}}

test datasheet-worst-3 {a window picks the figure nearest either limit, in both orders} -body {
    set trim [row min 1.9 max 2.1]
    list [datasheet::worst $trim {{1.95 a} {2.08 b} {2.0 c}}] [datasheet::worst $trim {{2.0 c} {2.08 b} {1.95 a}}] \
        [datasheet::worst $trim {{1.92 a} {2.09 b}}] [datasheet::worst $trim {{2.09 b} {1.92 a}}]
} -result {{2.08 b} {2.08 b} {2.09 b} {2.09 b}}

test datasheet-worst-4 {a figure outside the limit is worse than one inside, and the first of equals is kept} -body {
    set trim [row min 1.9 max 2.1]
    list [datasheet::worst $trim {{2.05 a} {1.85 b}}] [datasheet::worst $trim {{2.0 a} {2.0 b}}] \
        [datasheet::worst [row max -8] {{-10.8 a} {-7.5 b} {-11.4 c}}]
} -result {{1.85 b} {2.0 a} {-7.5 b}}

test datasheet-worst-5 {a row with no limit has no worst figure} -body {
    datasheet::worst [row name iip3] {{-8.4 tt}}
} -returnCodes error -match glob -result {*row iip3 has no limit*}

test datasheet-worst-6 {no figure fails} -body {
    datasheet::worst [row name gain min 18] {}
} -returnCodes error -match glob -result {*row gain has no figure*}

# ROWS OF A RUN

test datasheet-rows-1 {the full case: every locked row, the worst figures and the sources} -body {
    set result [case_rows $full]
    set sources [dict create]
    foreach row [dict get $result rows] {
        dict set sources [dict get $row name] [dict get $row source]
    }
    list [llength [dict get $result rows]] [status_of $result gain] [status_of $result trim] \
        [status_of $result model_gain] [status_of $result flow_hold] [status_of $result iip3] [status_of $result area] \
        [dict get $sources gain] [dict get $sources model_gain] [dict get $sources flow_setup] [dict get $sources area] \
        [dict get $sources trim] [dict get $sources system] [dict get $sources refloop]
} -result {33 {met 21.47338 ss_hot} {met 2.063 {ss_hot sample 4}} {met 0.34 ss_hot} {met 0.081 tt} {reported {} {}} {reported 8837.6231 {the bounding box of lna_core}} {extracted lna_core; every other analog block schematic, the logic held by kit buffers} model {lna_trim, stock OpenROAD flow} {drawn layout of lna_core} {extracted lna_core; every other analog block schematic, lna_trim's RTL in Icarus through d_cosim} {extracted lna_core; every other block schematic, lna_trim's synthesised cells on transistors} {lna_casc and lna_ref schematic alone}}

test datasheet-rows-2 {the drawn core's own configuration} -body {
    set result [case_rows $full signoff/lna_core.toml]
    list [status_of $result nf_core] [dict get [lindex [dict get $result rows] 0] source]
} -result {{met 2.9778 ss_hot} {extracted lna_core; every other analog block schematic, the logic held by kit buffers}}

# WHAT A DECK HOLDS

proc deck {name text} {
    return [makeFile "title\n$text\n.end" $name]
}

test datasheet-holds-1 {a deck of lna_top on two lines, with parameters after the cell} -body {
    dict get [datasheet::holds [deck whole.sp "xdut vdd 0 a b\n+ c lna_top iref={iref}"]] text
} -result {every other block schematic, lna_trim's synthesised cells on transistors}

test datasheet-holds-2 {the RTL through d_cosim beside the analog blocks} -body {
    dict get [datasheet::holds [deck cosim.sp "xanalog a b lna_analog\nxtrim a b c lna_trim_cosim"]] text
} -result {every other analog block schematic, lna_trim's RTL in Icarus through d_cosim}

test datasheet-holds-3 {the logic held by kit buffers} -body {
    dict get [datasheet::holds [deck held.sp "XDUT a b lna_top_held"]] blocks
} -result {lna_core lna_feed lna_casc lna_degen lna_tank lna_ref lna_dac lna_comp lna_wake}

test datasheet-holds-4 {blocks alone, with kit devices beside them} -body {
    datasheet::holds [deck alone.sp "xb vdd 0 en iu lna_ref\nxp a b c d sky130_fd_pr__pfet_01v8 L=1 W=2\nxc vdd 0 i en v lna_casc"]
} -result {blocks {lna_casc lna_ref} text {lna_casc and lna_ref schematic alone}}

test datasheet-holds-5 {a deck with no block of the macro fails} -body {
    datasheet::holds [deck none.sp "r1 a b 1k\nxp a b c d sky130_fd_pr__pfet_01v8 L=1 W=2"]
} -returnCodes error -match glob -result {*instantiates no block of the macro*}

test datasheet-holds-6 {a missing deck fails} -body {
    datasheet::holds [file join [temporaryDirectory] no_such_deck.sp]
} -returnCodes error -match glob -result {*no such file*}

test datasheet-rows-3 {a missed row stays missed and is printed so} -body {
    set folder [edited_case missed {
        lna/spec/values.csv "model_gain,ss_hot,0.34," "model_gain,ss_hot,0.62,"
        lna/spec/table.md "| 0.34 | dB | ss_hot | -0.21 | 0.34 | met |" "| 0.62 | dB | ss_hot | -0.21 | 0.62 | missed |"
        lna/report.json "\"name\": \"model_gain\",\n     \"status\": \"pass\"" "\"name\": \"model_gain\",\n     \"status\": \"fail\""
    }]
    set result [case_rows $folder]
    set config [datasheet::config $root signoff/lna.toml]
    set run [dict create config $config result $result commit 0000000 date 2026-12-25]
    set text [datasheet::document [list $run] {} {}]
    list [status_of $result model_gain] [regexp {\| model gain at 900 MHz[^\n]*\| 0\.62 \| dB \| ss_hot \| model \| MISSED \|} $text] \
        [regexp {model gain at 900 MHz[^\n]*\| met \|} $text]
} -result {{missed 0.62 ss_hot} 1 0}

test datasheet-rows-4 {a row that the table calls met with a figure outside its limit fails} -body {
    set folder [edited_case met_outside {
        lna/spec/values.csv "model_gain,ss_hot,0.34," "model_gain,ss_hot,0.62,"
        lna/spec/table.md "| 0.34 | dB | ss_hot | -0.21 | 0.34 | met |" "| 0.62 | dB | ss_hot | -0.21 | 0.62 | met |"
    }]
    case_rows $folder
} -returnCodes error -match glob -result {*row model_gain is met in the table with its worst figure 0.62*}

test datasheet-rows-5 {a corner missing from values.csv fails} -body {
    set folder [edited_case no_corner {lna/spec/values.csv "nf,ss_hot,2.9783,dB,schematic\n" ""}]
    case_rows $folder
} -returnCodes error -match glob -result {*row nf has no figure at ss_hot*}

test datasheet-rows-6 {values.csv and the table disagreeing on the worst figure fails} -body {
    set folder [edited_case other_worst {lna/spec/values.csv "gain,ss_hot,21.47338," "gain,ss_hot,21.57338,"}]
    case_rows $folder
} -returnCodes error -match glob -result {*row gain*}

test datasheet-rows-7 {a garbled values.csv fails} -body {
    set folder [edited_case garbled {lna/spec/values.csv "wake,tt,144.44,ns" "wake,tt,144..44,ns"}]
    case_rows $folder
} -returnCodes error -match glob -result {*'144..44' is not a number*}

test datasheet-rows-8 {a row with no figure that nothing lists as pending fails} -body {
    set folder [edited_case unlisted {
        lna/spec/values.csv "model_gain,tt,0.12,dB,configured\nmodel_gain,ss_cold,-0.21,dB,configured\nmodel_gain,ss_hot,0.34,dB,configured\nmodel_gain,ff_hot,-0.08,dB,configured\n" ""
        lna/spec/table.md "| 0.34 | dB | ss_hot | -0.21 | 0.34 | met |" "|  | dB |  |  |  | not measured |"
    }]
    case_rows $folder
} -returnCodes error -match glob -result {*row model_gain has no figure and is not pending*}

test datasheet-rows-9 {the same row listed as pending is printed as pending} -body {
    set folder [edited_case listed {
        lna/spec/values.csv "model_gain,tt,0.12,dB,configured\nmodel_gain,ss_cold,-0.21,dB,configured\nmodel_gain,ss_hot,0.34,dB,configured\nmodel_gain,ff_hot,-0.08,dB,configured\n" ""
        lna/spec/table.md "| 0.34 | dB | ss_hot | -0.21 | 0.34 | met |" "|  | dB |  |  |  | not measured |"
    }]
    set config [datasheet::config $root signoff/lna.toml]
    set result [datasheet::rows $config [file join $folder lna] [dict create lna:spec:model_gain "not built yet"]]
    set row [lindex [dict get $result rows] 13]
    list [dict get $row name] [dict get $row status] [dict get $row reason]
} -result {model_gain pending {not built yet}}

test datasheet-rows-10 {a table that lacks a row of the configuration fails} -body {
    set folder [edited_case short_table {lna/spec/table.md "| outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |\n" ""}]
    case_rows $folder
} -returnCodes error -match glob -result {*the table has 32 rows*}

test datasheet-rows-11 {a missing report fails} -body {
    set folder [edited_case no_report {}]
    file delete [file join $folder lna report.json]
    case_rows $folder
} -returnCodes error -match glob -result {*report.json: no such file*}

# SOURCES AND COMMIT

test datasheet-drawn-1 {a run that simulated the drawn cell's schematic fails} -body {
    set folder [edited_case schematic_core {}]
    file rename [file join $folder lna netlists lna_core.spice] [file join $folder lna netlists lna_core.schematic.spice]
    datasheet::drawn_check [datasheet::config $root signoff/lna.toml] [file join $folder lna]
} -returnCodes error -match glob -result {*gives lna_core a layout, but the run simulated its schematic*}

set board [exec git -C $root show HEAD:benches/board.inc]
test datasheet-commit-1 {a tracked input that matches the commit, and one that does not} -body {
    set channel [open "|git -C [list $root] show HEAD:benches/board.inc"]
    fconfigure $channel -translation binary
    set hash [sha2::sha256 -hex -- [read $channel]]
    close $channel
    set good [dict create inputs [dict create benches/../benches/board.inc $hash build/xschem/lna_core.spice 00]]
    set bad [dict create inputs [dict create benches/board.inc [string repeat 0 64]]]
    list [string length [datasheet::commit_check $root $good HEAD]] [catch {datasheet::commit_check $root $bad HEAD} message] $message
} -result {7 1 {the run's benches/board.inc is not the one of commit HEAD}}

test datasheet-commit-2 {a run with no tracked input, or no commit named, fails} -body {
    list [catch {datasheet::commit_check $root [dict create inputs [dict create build/a.spice 00]] HEAD} one] $one \
        [catch {datasheet::commit_check $root [dict create inputs {}] ""} two] $two
} -result {1 {no input of the run is tracked at commit HEAD} 1 {no commit named for the run}}

# CURVES

test datasheet-nf-1 {a noise curve of a known figure, and one that disagrees with the run} -body {
    set density [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]
    set path [table_file nfcurve.txt {frequency inoise_spectrum} [list [list 8e8 $density] [list 1e9 [expr {$density * sqrt(2)}]]]]
    set points [datasheet::nf_curve $path 16.85 6.0206]
    list [format "%.1f %.4f %.1f %.4f" {*}[lindex $points 0] {*}[lindex $points 1]] \
        [catch {datasheet::nf_curve $path 16.85 3.0103} message] [string match {*peaks at 6.0206 dB*} $message]
} -result {{800.0 3.0103 1000.0 6.0206} 1 1}

test datasheet-ac-1 {the ac curve must give the run's band figures} -body {
    set path [table_file accurve.txt {frequency gain s11} {{6e8 20 -3} {8e8 27 -12} {9e8 26 -20} {1e9 23 -11} {1.2e9 16 -6}}]
    list [llength [datasheet::ac_curve $path 23 -11]] [catch {datasheet::ac_curve $path 16 -6} message] \
        [string match {*gives 23.0000 dB and -11.0000 dB over the band*} $message]
} -result {5 1 1}

test datasheet-wake-1 {gain of each period after the enable edge} -body {
    # the output is ten times the source from 100 ns after EN rises at 50 ns
    set path [sampled wakecurve.txt {time v(en) v(rfout) v(src)} 0 400e-9 20e-12 [list \
        {$t < 50e-9 ? 0.0 : 1.8} \
        {0.9 + ($t < 150e-9 ? 0.001 : 0.1) * sin(2 * acos(-1) * 900e6 * $t)} \
        {0.01 * sin(2 * acos(-1) * 900e6 * $t)}]]
    set points [datasheet::wake_curve $path 900e6]
    set early [lmap point $points {expr {[lindex $point 0] > 10 && [lindex $point 0] < 90 ? [lindex $point 1] : [continue]}}]
    set late [lmap point $points {expr {[lindex $point 0] > 110 ? [lindex $point 1] : [continue]}}]
    list [format %.1f [lindex $points 0 0]] [format %.2f [tcl::mathfunc::max {*}$early]] \
        [format %.2f [tcl::mathfunc::min {*}$late]] [format %.2f [tcl::mathfunc::max {*}$late]]
} -result {-49.4 -20.00 20.00 20.00}

# PINS

test datasheet-board-1 {the gate coil and the pad load from the board file} -body {
    datasheet::board $root
} -match regexp -result {^lg_nh [0-9.]+ lg_q 30 pad_ff 200$}

test datasheet-board-2 {a board file without the pad load fails} -body {
    set folder [makeDirectory board2]
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches board.inc] w]
    puts $channel ".subckt rf_feed A RFIN\nl1 A loss 19.8n\nr1 loss RFIN 3.732\n.ends rf_feed"
    close $channel
    datasheet::board $folder
} -returnCodes error -match glob -result {*no pad load*}

test datasheet-board-3 {a gate coil twice as large gives twice the Q} -body {
    set folder [makeDirectory board3]
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches board.inc] w]
    puts $channel ".subckt rf_feed A RFIN\nl1 A loss 39.6n\nr1 loss RFIN 3.732\n.ends rf_feed\ncpad RFIN 0 100f"
    close $channel
    datasheet::board $folder
} -result {lg_nh 39.6 lg_q 60 pad_ff 100}

test datasheet-pins-1 {the pins match lna_top, and a pin left out of the netlist fails} -body {
    datasheet::pin_check $root
    set other [makeDirectory pins]
    file mkdir [file join $other spice]
    set channel [open [file join $other spice lna_top.spice] w]
    puts $channel "* top\n.subckt lna_top VDD VDDD VSS RFIN RFOUT EN TRIM_CLK TRIM_START RST_N\n+ CODE_LOAD CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4\n+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL\n.ends"
    close $channel
    datasheet::pin_check $other
} -returnCodes error -match glob -result {*are not those of lna_top*}

cleanupTests
