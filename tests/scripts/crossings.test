package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts crossings.tcl]

proc corner_block {text name} {
    regexp "name = \"$name\"\n(\[^\\\[\]*)" $text -> block
    return [string trim $block]
}

test crossings-1 {the five crossings and no locked corner} -body {
    regexp -all -inline {name = "[a-z_]+"} [crossings::toml 30]
} -result {{name = "ss_cold_rlow"} {name = "ff_hot_lowvdd"} {name = "ff_cold_rhigh"} {name = "ff_hot_rhigh"} {name = "ss_hot_rlow"} {name = "code_range"}}

test crossings-2 {passives against transistors: fast and cold with res and cap high} -body {
    corner_block [crossings::toml 30] ff_cold_rhigh
} -result "process = \"ff\"\nvdd = 1.98\ntemp = -40\nres = \"high\"\ncap = \"high\"\nparams = { vddd = 1.98 }"

test crossings-3 {fast and hot at low supply, logic supply with it} -body {
    corner_block [crossings::toml 30] ff_hot_lowvdd
} -result "process = \"ff\"\nvdd = 1.62\ntemp = 85\nres = \"low\"\ncap = \"low\"\nparams = { vddd = 1.62 }"

test crossings-4 {the code row holds mean and three sigma within 1 to 30} -body {
    set text [crossings::toml 30]
    list [regexp {figure = "dac_code.code_fit"\nmin = 1\nmax = 30\nsamples = 30\nstatistic = "3sigma"} $text] \
        [regexp {include = "signoff/lna.toml"} $text]
} -result {1 1}

test crossings-5 {an unknown step is refused before anything runs} -body {
    crossings::main {bench}
} -returnCodes error -result {unknown option or step 'bench' (steps: benches mismatch)}

test crossings-6 {an unknown crossing is refused before anything runs} -body {
    crossings::main {-crossings ff_hot_rhigh,ss_warm}
} -returnCodes error -result {unknown crossing 'ss_warm' (known: ss_cold_rlow, ff_hot_lowvdd, ff_cold_rhigh, ff_hot_rhigh, ss_hot_rlow)}

test crossings-7 {the sample count narrows the code row} -body {
    regexp {samples = 4\n} [crossings::toml 4]
} -result 1

test crossings-8 {a job count must be a count} -body {
    crossings::main {-j many}
} -returnCodes error -result {-j takes a count, not 'many'}

test crossings-9 {an unknown bench is refused before anything runs} -body {
    crossings::main {-benches ac,trim}
} -returnCodes error -result {unknown bench 'trim' (known: ac, noise, stability, startup, refloop, dac_sweep, comp_check, wakeup, powerdown)}

cleanupTests
