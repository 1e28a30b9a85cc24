package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts crossings.tcl]

proc corner_block {text name} {
    regexp "name = \"$name\"\n(\[^\\\[\]*)" $text -> block
    return [string trim $block]
}

test crossings-1 {the five crossings and no locked corner} -body {
    regexp -all -inline {name = "[a-z_]+"} [crossings::toml 30]
} -result {{name = "ss_cold_rlow"} {name = "ff_hot_lowvdd"} {name = "ff_cold_rhigh"} {name = "ff_hot_rhigh"} {name = "ss_hot_rlow"} {name = "code_range"} {name = "start_released"}}

test crossings-2 {passives against transistors: fast and cold with res and cap high} -body {
    corner_block [crossings::toml 30] ff_cold_rhigh
} -result "process = \"ff\"\nvdd = 1.98\ntemp = -40\nres = \"high\"\ncap = \"high\"\nparams = { vddd = 1.98 }"

test crossings-3 {fast and hot at low supply, logic supply with it} -body {
    corner_block [crossings::toml 30] ff_hot_lowvdd
} -result "process = \"ff\"\nvdd = 1.62\ntemp = 85\nres = \"low\"\ncap = \"low\"\nparams = { vddd = 1.62 }"

test crossings-4 {the code row holds mean and three sigma within 2 to 29} -body {
    set text [crossings::toml 30]
    list [regexp {figure = "dac_code.code_fit"\nmin = 2\nmax = 29\nsamples = 30\nstatistic = "3sigma"} $text] \
        [regexp {include = "signoff/lna.toml"} $text]
} -result {1 1}

test crossings-4.1 {the start-up must have let go in every sample} -body {
    regexp {name = "start_released"\nfigure = "dac_code.start_v"\nmax = 0.1\nunit = "V"\nsamples = 30\n} [crossings::toml 30]
} -result 1

test crossings-5 {an unknown step is refused before anything runs} -body {
    crossings::main {bench}
} -returnCodes error -result {unknown option or step 'bench' (steps: benches mismatch report)}

test crossings-6 {an unknown crossing is refused before anything runs} -body {
    crossings::main {-crossings ff_hot_rhigh,ss_warm}
} -returnCodes error -result {unknown crossing 'ss_warm' (known: ss_cold_rlow, ff_hot_lowvdd, ff_cold_rhigh, ff_hot_rhigh, ss_hot_rlow)}

test crossings-7 {the sample count narrows the code row, which is then only reported} -body {
    list [regexp {samples = 4\nstatistic = "3sigma"\nstretch = true\n} [crossings::toml 4]] \
        [regexp {stretch} [crossings::toml 30]]
} -result {1 0}

test crossings-8 {a job count must be a count} -body {
    crossings::main {-j many}
} -returnCodes error -result {-j takes a count, not 'many'}

test crossings-9 {an unknown bench is refused before anything runs} -body {
    crossings::main {-benches ac,trim}
} -returnCodes error -result {unknown bench 'trim' (known: ac, noise, stability, startup, refloop, dac_sweep, comp_check, wakeup, powerdown)}

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases crossings]

test crossings-10 {the report gives each row at each crossing, and marks a crossing not run} -body {
    set namespace_benches $crossings::benches
    set crossings::benches {ac}
    set text [crossings::report $cases {ff_cold_rhigh ss_hot_rlow} {tt}]
    set crossings::benches $namespace_benches
    list [regexp {\* - gain\n     - dB\n     - 27.1136\n     - 25.4812} $text] \
        [regexp {\* - s11\n     - dB\n     - -10.2\n     - not run} $text]
} -result {1 1}

test crossings-11 {the report reads the figures that no row judges from the run logs} -body {
    set namespace_benches $crossings::benches
    set crossings::benches {ac}
    set text [crossings::report $cases {ff_cold_rhigh ss_hot_rlow} {tt}]
    set crossings::benches $namespace_benches
    regexp {\* - DC code for 100 uA, typical devices\n     - 23.0\n     - 6} $text
} -result 1

test crossings-12 {the code's spread: mean, sigma, range, three sigma and the hard operating points} -body {
    set text [crossings::report $cases {ff_cold_rhigh} {tt}]
    regexp {\* - tt\n     - 3\n     - 15.00\n     - 1.00\n     - 14.00 to 16.00\n     - 12.00 to 18.00\n     - 1\n     - 0.0080} $text
} -result 1

test crossings-13 {a corner with no samples fails the report} -body {
    crossings::report $cases {ff_cold_rhigh} {tt ss_cold}
} -returnCodes error -match glob -result {no dac_code samples of ss_cold under *}

test crossings-13.1 {a void run fails the report} -setup {
    set void [file join [temporaryDirectory] void_run]
    file delete -force $void
    file copy $cases $void
    set log [file join $void mismatch spec dac_code tt_sample_2 run.log]
    set channel [open $log a]
    puts $channel "Error: no such device or model name m.xdut.xref.xmpa"
    close $channel
} -body {
    crossings::report $void {ff_cold_rhigh} {tt}
} -cleanup {
    file delete -force $void
} -returnCodes error -match glob -result {*tt_sample_2/run.log: ngspice reported an error, so the run is void}

test crossings-14 {a missing table of values fails the report} -body {
    crossings::report [file join $cases nowhere] {ff_cold_rhigh} {tt}
} -returnCodes error -match glob -result {*values.csv: no such file; the benches step did not finish}

cleanupTests
