crashbackups stop
drc off
set output [file normalize build/layout]
gds read $output/lna_core_flat.gds
if {[cellname list exists lna_core] eq 0} {
    puts "no cell lna_core in $output/lna_core_flat.gds"
    quit -noprompt
}
load lna_core
select top cell
expand

# FULL RULES
# Markers lie beside their shapes, so the outermost ones fall outside the cell.
units internal
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
units microns print
set report [open $output/magic_drc.txt w]
set errors 0
foreach {why boxes} [drc listall why] {
    foreach area $boxes {
        puts $report "$why: $area"
        incr errors
    }
}
close $report
puts "magic drc [drc list style]: $errors errors"
puts "DRC FINISHED"
quit -noprompt
