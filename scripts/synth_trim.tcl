set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file readable $liberty]} {
  error "cannot read $liberty"
}
set output [file join $root build logic lna_trim.v]
file mkdir [file dirname $output]

# READ
yosys read_liberty -lib $liberty

# The native reader is used because the code flops carry both a set and a clear.
yosys read_verilog -sv [file join $root rtl lna_trim.sv]
yosys hierarchy -check -top lna_trim

# GENERIC SYNTHESIS
yosys synth -top lna_trim -flatten

# MAPPING
# Low-power and probe cells are kept out because their extra supply pins have no net
# in the SPICE subcircuit.
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}
yosys dfflibmap -liberty $liberty {*}$avoid
yosys opt
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean

# The tester drives TRIM_CLK with slow edges and the netlist has no clock tree, so one
# buffer sharpens the edge at every flop. Without it the counter loses its carry on
# transistors at the fast corner, a hold race inside the slowly clocked flops.
yosys setattr -set clkbuf_sink 1 =*/w:CLK
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
