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

# One netlist for LVS, one with every wiring capacitance for simulation. The
# full rules run in another session, because they leave Magic short of some
# resistors in an extraction that follows them.
port makeall
file mkdir $output/extract
cd $output/extract
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o $output/lna_core.lvs.spice
ext2spice cthresh 0
ext2spice -o $output/lna_core.pex.spice
puts "EXTRACTION FINISHED"
quit -noprompt
