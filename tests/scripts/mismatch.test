package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A search record: the core current sits at the untrimmed value until 200 ns after
# TRIM_START rises at 1 us, then at the trimmed value, and the pins end on the code and flags
# given. The first compare starts at 1.1 us. Records are 3 us long on 10 ns points.
proc search_record {folder corner number untrimmed trimmed code {fail 0}} {
    set directory [file join [temporaryDirectory] $folder spec trim ${corner}_sample_$number]
    file mkdir $directory
    set rows {}
    for {set index 0} {$index <= 300} {incr index} {
        set t [expr {$index * 10e-9}]
        set started [expr {$t >= 1e-6}]
        set ended [expr {$t >= 2.5e-6}]
        set row [list $t 1.8 [expr {$t >= 1.2e-6 ? $trimmed : $untrimmed}] [expr {$started ? 1.8 : 0.0}] \
            [expr {$ended ? 1.8 : 0.0}] [expr {$ended && $fail ? 1.8 : 0.0}] \
            [expr {$t >= 1.1e-6 && $t < 1.15e-6 ? 1.8 : 0.0}]]
        foreach bit {0 1 2 3 4} {
            lappend row [expr {$ended && ($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    set channel [open [file join $directory trim.txt] w]
    puts $channel "time vddd core trim_start trim_done trim_fail latch code0 code1 code2 code3 code4"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return [file join [temporaryDirectory] $folder]
}

proc corner_line {output corner} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $corner} {
            return [join $line " "]
        }
    }
    return ""
}

test mismatch-1.1 {means, sigmas and the code range of one corner} -setup {
    search_record known tt 1 1.90e-3 1.98e-3 10
    set folder [search_record known tt 2 2.10e-3 2.02e-3 14]
} -body {
    corner_line [script mismatch [list $folder]] tt
} -result {tt 2 2.0000 +- 0.1414 10..14 2.83 3.51 .. 20.49 2.0200 0.0283 0}

test mismatch-1.2 {the worst trimmed current is the farthest from 2.0 mA, in either order} -setup {
    search_record order ff_hot 1 2.0e-3 1.95e-3 5
    search_record order ff_hot 2 2.0e-3 2.07e-3 5
    search_record order ss_cold 1 2.0e-3 2.07e-3 25
    set folder [search_record order ss_cold 2 2.0e-3 1.95e-3 25]
} -body {
    set output [script mismatch [list $folder]]
    list [lindex [corner_line $output ff_hot] 10] [lindex [corner_line $output ss_cold] 10]
} -result {2.0700 2.0700}

test mismatch-1.3 {a sample past 4 % fails the run, on either side} -setup {
    search_record wide tt 1 2.0e-3 2.09e-3 15
    search_record wide tt 2 2.0e-3 1.91e-3 15
    set folder [search_record wide tt 3 2.0e-3 2.0e-3 15]
} -body {
    catch {script mismatch [list $folder]} output
    string match "*tt misses: 2 samples outside 1.92 to 2.08 mA*" $output
} -result 1

test mismatch-1.3.1 {samples just inside 4 % pass} -setup {
    search_record inside tt 1 2.0e-3 2.078e-3 15
    set folder [search_record inside tt 2 2.0e-3 1.922e-3 15]
} -body {
    list [catch {script mismatch [list $folder]} output] [lindex [corner_line $output tt] end]
} -result {0 0}

test mismatch-1.4 {a search that ends with TRIM_FAIL is counted and fails the run} -setup {
    search_record failed ss_cold 1 1.8e-3 2.0e-3 28
    set folder [search_record failed ss_cold 2 1.7e-3 1.96e-3 31 1]
} -body {
    catch {script mismatch [list $folder]} output
    list [lindex [corner_line $output ss_cold] end] [string match "*1 with TRIM_FAIL*" $output]
} -result {1 1}

# Codes one apart have a sigma of exactly one code.
test mismatch-1.5 {a code spread whose mean plus three sigma passes 29 fails the run} -setup {
    search_record high ss_cold 1 2.0e-3 2.0e-3 26
    search_record high ss_cold 2 2.0e-3 2.0e-3 28
    set folder [search_record high ss_cold 3 2.0e-3 2.0e-3 27]
} -body {
    catch {script mismatch [list $folder]} output
    string match "*code mean +- 3 sigma outside 2 to 29*" $output
} -result 1

test mismatch-1.5.1 {a code spread whose mean less three sigma passes 2 fails the run} -setup {
    search_record low ff_hot 1 2.0e-3 2.0e-3 3
    search_record low ff_hot 2 2.0e-3 2.0e-3 5
    set folder [search_record low ff_hot 3 2.0e-3 2.0e-3 4]
} -body {
    catch {script mismatch [list $folder]} output
    string match "*code mean +- 3 sigma outside 2 to 29*" $output
} -result 1

test mismatch-1.5.2 {spreads that reach 2 and 29 exactly pass} -setup {
    search_record edges ff_hot 1 2.0e-3 2.0e-3 4
    search_record edges ff_hot 2 2.0e-3 2.0e-3 6
    search_record edges ff_hot 3 2.0e-3 2.0e-3 5
    search_record edges ss_cold 1 2.0e-3 2.0e-3 25
    search_record edges ss_cold 2 2.0e-3 2.0e-3 27
    set folder [search_record edges ss_cold 3 2.0e-3 2.0e-3 26]
} -body {
    catch {script mismatch [list $folder]} output
    list [string match "*mismatch: 0 corners miss*" $output] [lindex [corner_line $output ff_hot] 7] \
        [lindex [corner_line $output ss_cold] 9]
} -result {1 2.00 29.00}

test mismatch-2.1 {a sample folder without its record fails} -setup {
    set folder [search_record lost tt 1 2.0e-3 2.0e-3 15]
    file mkdir [file join $folder spec trim tt_sample_2]
} -body {
    catch {script mismatch [list $folder]} output
    string match "*tt_sample_2/trim.txt: no such file*" $output
} -result 1

test mismatch-2.2 {a garbled record fails} -setup {
    set folder [search_record garbled tt 1 2.0e-3 2.0e-3 15]
    set channel [open [file join $folder spec trim tt_sample_1 trim.txt] a]
    puts $channel "3.01e-6 1.8 abc 1.8 1.8 0 0 0 0 0 0 0"
    close $channel
} -body {
    catch {script mismatch [list $folder]} output
    string match "*'abc' is not a number*" $output
} -result 1

test mismatch-2.3 {a folder with no samples fails} -setup {
    file mkdir [file join [temporaryDirectory] empty]
} -body {
    catch {script mismatch [list [file join [temporaryDirectory] empty]]} output
    string match "*no sample folders*" $output
} -result 1

test mismatch-2.4 {a corner with fewer samples than asked fails} -setup {
    set folder [search_record short tt 1 2.0e-3 2.0e-3 15]
} -body {
    catch {script mismatch [list $folder -corners tt -samples 2]} output
    string match "*1 samples of corner tt, not 2*" $output
} -result 1

test mismatch-2.5 {a corner that never ran fails} -setup {
    set folder [search_record missing tt 1 2.0e-3 2.0e-3 15]
} -body {
    catch {script mismatch [list $folder -corners tt,ff_hot -samples 1]} output
    string match "*no samples of corner ff_hot*" $output
} -result 1

cleanupTests
