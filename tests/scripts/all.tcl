#!/usr/bin/env tclsh
package require tcltest 2.5

# Every test file runs in this interpreter and ends with cleanupTests, which
# clears the counts, so they are summed here first.
set failed 0
set total 0
rename tcltest::cleanupTests tcltest::cleanupFile
proc tcltest::cleanupTests {args} {
    incr ::failed $tcltest::numTests(Failed)
    incr ::total $tcltest::numTests(Total)
    tcltest::cleanupFile {*}$args
}

tcltest::configure -singleproc 1 -testdir [file dirname [file normalize [info script]]] \
    -tmpdir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build tcltest] {*}$argv
file mkdir [tcltest::configure -tmpdir]
set files [lsort [glob -directory [tcltest::configure -testdir] *.test]]
if {![llength $files]} {
    puts stderr "no test files"
    exit 1
}
foreach path $files {
    source $path
}
puts "tcltest: $total tests, $failed failed"
if {$failed > 0 || $total == 0} {
    exit 1
}
