* The trim logic's RTL in Icarus (make build), with the pins of lna_trim. Every pin of
* the synthesised logic is driven by a drive-1 cell (flop outputs and clkinv_1), so each
* output bridge drives a buf_1 on transistors, whose output stage gives the pin a cell's own
* edge and source impedance at the corner. Each input passes a buf_1 too, which loads the
* analog net as a cell input does and is read by the bridge at half the logic supply.
* The buf_1 subcircuit comes in with the lna_trim cell's netlist, which signoff supplies.
.subckt lna_trim_cosim VDDD VSS TRIM_CLK RST_N EN TRIM_START CMP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_LOAD
+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL BUSY LATCH HALF

* INPUTS
xin_clk TRIM_CLK VSS VSS VDDD VDDD clk_b sky130_fd_sc_hd__buf_1
xin_rst RST_N VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__buf_1
xin_en EN VSS VSS VDDD VDDD en_b sky130_fd_sc_hd__buf_1
xin_start TRIM_START VSS VSS VDDD VDDD start_b sky130_fd_sc_hd__buf_1
xin_cmp CMP VSS VSS VDDD VDDD cmp_b sky130_fd_sc_hd__buf_1
xin_ci0 CODE_IN0 VSS VSS VDDD VDDD ci0_b sky130_fd_sc_hd__buf_1
xin_ci1 CODE_IN1 VSS VSS VDDD VDDD ci1_b sky130_fd_sc_hd__buf_1
xin_ci2 CODE_IN2 VSS VSS VDDD VDDD ci2_b sky130_fd_sc_hd__buf_1
xin_ci3 CODE_IN3 VSS VSS VDDD VDDD ci3_b sky130_fd_sc_hd__buf_1
xin_ci4 CODE_IN4 VSS VSS VDDD VDDD ci4_b sky130_fd_sc_hd__buf_1
xin_load CODE_LOAD VSS VSS VDDD VDDD load_b sky130_fd_sc_hd__buf_1
ain [load_b ci4_b ci3_b ci2_b ci1_b ci0_b cmp_b start_b en_b rst_b clk_b]
+ [d_load d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmp d_start d_en d_rst d_clk] logic_in
.model logic_in adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=1e-12 fall_delay=1e-12

* LOGIC
* The RTL changes its outputs on the clock edge itself, and d_cosim's output delay (1 ns by
* default) stands for the flops' clock to output. The synthesised netlist on the kit's
* unit-delay models ran ahead of ngspice whenever a step was cut back, and the Icarus
* shim reported a time reversal at the slow corner.
alogic [d_load d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmp d_start d_en d_rst d_clk]
+ [d_half d_latch d_busy d_fail d_done d_code4 d_code3 d_code2 d_code1 d_code0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lna_trim_cosim.vvp"]

* OUTPUTS
aout [d_half d_latch d_busy d_fail d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ [half_b latch_b busy_b fail_b done_b code4_b code3_b code2_b code1_b code0_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=100p t_fall=100p
xout_half half_b VSS VSS VDDD VDDD HALF sky130_fd_sc_hd__buf_1
xout_latch latch_b VSS VSS VDDD VDDD LATCH sky130_fd_sc_hd__buf_1
xout_busy busy_b VSS VSS VDDD VDDD BUSY sky130_fd_sc_hd__buf_1
xout_fail fail_b VSS VSS VDDD VDDD TRIM_FAIL sky130_fd_sc_hd__buf_1
xout_done done_b VSS VSS VDDD VDDD TRIM_DONE sky130_fd_sc_hd__buf_1
xout_code4 code4_b VSS VSS VDDD VDDD CODE4 sky130_fd_sc_hd__buf_1
xout_code3 code3_b VSS VSS VDDD VDDD CODE3 sky130_fd_sc_hd__buf_1
xout_code2 code2_b VSS VSS VDDD VDDD CODE2 sky130_fd_sc_hd__buf_1
xout_code1 code1_b VSS VSS VDDD VDDD CODE1 sky130_fd_sc_hd__buf_1
xout_code0 code0_b VSS VSS VDDD VDDD CODE0 sky130_fd_sc_hd__buf_1
.ends lna_trim_cosim
