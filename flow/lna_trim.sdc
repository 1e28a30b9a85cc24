current_design lna_trim

# CLOCK
create_clock -name trim_clk -period 100 [get_ports TRIM_CLK]
set_clock_uncertainty 0.25 [get_clocks trim_clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORT ENVIRONMENT
# The tester and the benches drive every input with 1 ns edges, and each output runs
# about 200 um to an analog block.
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]

# COMPARATOR
# CMP changes after the LATCH rise and is read one clock later, as LATCH falls. The
# comparator and its output latch must settle within 20 ns of the edge, and cannot
# move within 1 ns of it.
set_input_delay -max 20 -clock trim_clk [get_ports CMP]
set_input_delay -min 1 -clock trim_clk [get_ports CMP]

# OUTPUTS
# CODE, HALF and LATCH steer the DAC and the comparator, which must see them within
# 10 ns of the edge.
set_output_delay -max 90 -clock trim_clk [all_outputs]
set_output_delay -min 0 -clock trim_clk [all_outputs]

# ASYNCHRONOUS INPUTS
# EN and TRIM_START enter two-flop synchronisers. RST_N clears the control flops, and
# RST_N, CODE_LOAD and CODE_IN reach the CODE flops through their set and clear pins
# with no clock. None of them has a timing relation to TRIM_CLK, so each path into a
# flop is bounded at 10 ns instead and has no hold check. A release of RST_N is safe
# on any edge, since every flop but the synchronisers then loads the value it holds
# in reset. A release of CODE_LOAD while idle is safe too, since each CODE flop's D
# then equals the loaded bit.
set asynchronous [get_ports {EN TRIM_START RST_N CODE_LOAD CODE_IN[*]}]
set_input_delay 0 -clock trim_clk $asynchronous     ;# a start for the bounds below
set_max_delay 10 -ignore_clock_latency -from $asynchronous -to [all_registers]
set_false_path -hold -from $asynchronous -to [all_registers]
