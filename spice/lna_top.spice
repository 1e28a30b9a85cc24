* lawake-lna top level

* PARASITICS AND COIL
* M1's gate resistance from its poly squares, contacts and straps, as
* layout/lna_core.tcl prints it. Extraction gives capacitance only, so it is put
* in here, and make layout fails where the two differ.
.param m1_gate_ohm = 1.911

* DC resistance of Ls. A spiral's lies between half and all of its 900 MHz loss
* (2.09 ohm), and the coil_dc bench sets it to both ends.
.param ls_dc_ohm = 1.57

.subckt lna_top VDD VDDD VSS RFIN RFOUT EN IREF TRIM_CLK TRIM_START RST_N
+ CODE_LOAD CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL
xanalog VDD VSS RFIN RFOUT S1 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 HALF BUSY LATCH CMP lna_analog

* The source coil sits here rather than in lna_analog, so that the trim bench can run
* the analog blocks with a coil of its own.
xdegen S1 VSS lna_degen

xtrim VDDD VSS TRIM_CLK RST_N EN TRIM_START CMP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_LOAD
+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL BUSY LATCH HALF lna_trim
.ends lna_top

* TOP LEVEL WITH THE LOGIC HELD
* For the benches in which the trim logic holds still (no TRIM_CLK edge, TRIM_START low, CODE_LOAD
* high). Its 1234 transistors took about 90 % of such a run (wakeup at tt: 10.6 minutes
* against 1.1 minutes with kit buffers in its place, and the same wake time), so
* lna_trim_held drives the held code and the idle levels through kit buffers instead.
* The power, powerdown, restore and system benches keep the logic on transistors.
.subckt lna_top_held VDD VDDD VSS RFIN RFOUT EN IREF TRIM_CLK TRIM_START RST_N
+ CODE_LOAD CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL
xanalog VDD VSS RFIN RFOUT S1 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 HALF BUSY LATCH CMP lna_analog
xdegen S1 VSS lna_degen
xtrim VDDD VSS TRIM_CLK RST_N EN TRIM_START CMP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_LOAD
+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL BUSY LATCH HALF lna_trim_held
.ends lna_top_held

* Idle logic: CODE follows CODE_IN as CODE_LOAD makes it, BUSY, LATCH and the flags
* low, HALF high. The buffers come with the lna_trim cell's netlist.
.subckt lna_trim_held VDDD VSS TRIM_CLK RST_N EN TRIM_START CMP CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE_LOAD CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_DONE TRIM_FAIL BUSY LATCH HALF
xcode0 CODE_IN0 VSS VSS VDDD VDDD CODE0 sky130_fd_sc_hd__buf_1
xcode1 CODE_IN1 VSS VSS VDDD VDDD CODE1 sky130_fd_sc_hd__buf_1
xcode2 CODE_IN2 VSS VSS VDDD VDDD CODE2 sky130_fd_sc_hd__buf_1
xcode3 CODE_IN3 VSS VSS VDDD VDDD CODE3 sky130_fd_sc_hd__buf_1
xcode4 CODE_IN4 VSS VSS VDDD VDDD CODE4 sky130_fd_sc_hd__buf_1
xdone VSS VSS VSS VDDD VDDD TRIM_DONE sky130_fd_sc_hd__buf_1
xfail VSS VSS VSS VDDD VDDD TRIM_FAIL sky130_fd_sc_hd__buf_1
xbusy VSS VSS VSS VDDD VDDD BUSY sky130_fd_sc_hd__buf_1
xlatch VSS VSS VSS VDDD VDDD LATCH sky130_fd_sc_hd__buf_1
xhalf VDDD VSS VSS VDDD VDDD HALF sky130_fd_sc_hd__buf_1
.ends lna_trim_held

* ANALOG BLOCKS
* Everything but the trim logic and the source coil, so that the trim bench can run the
* logic in a cosimulation beside it.
.subckt lna_analog VDD VSS RFIN RFOUT S1 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 HALF BUSY LATCH CMP

* RF PATH
xfeed VSS RFIN GIN BIAS ENB lna_feed
rgate GIN G {m1_gate_ohm}
xcore VSS G S1 RFOUT VCAS BIAS SNS FS BOOST lna_core
xtank VDD RFOUT lna_tank

* BIAS AND WAKE
xref VDD VSS ENI IU ICAS READY lna_ref
xcasc VDD VSS ICAS ENI VCAS lna_casc
xdac VDD VSS IU CODE0 CODE1 CODE2 CODE3 CODE4 HALF BOOST ENI BIAS lna_dac
xwake VDD VSS EN READY BUSY VCAS ICAS BIAS ENI ENB FS BOOST lna_wake

* TRIM
xcomp VDD VSS LATCH BUSY SNS IREF CMP lna_comp

* WIRE ESTIMATES
* Routes between blocks at about 0.15 fF/um, 130 to 270 um long in a macro of
* about 400 x 300 um. They go once the blocks are placed and extracted.
cw_bias BIAS VSS 45f
cw_sns SNS VSS 20f
cw_vcas VCAS VSS 40f
cw_icas ICAS VSS 30f
cw_iref IREF VSS 40f
cw_fs FS VSS 30f
cw_boost BOOST VSS 40f
cw_eni ENI VSS 40f
cw_enb ENB VSS 30f
cw_latch LATCH VSS 20f
cw_cmp CMP VSS 20f
cw_half HALF VSS 30f
cw_busy BUSY VSS 30f
cw_code0 CODE0 VSS 30f
cw_code1 CODE1 VSS 30f
cw_code2 CODE2 VSS 30f
cw_code3 CODE3 VSS 30f
cw_code4 CODE4 VSS 30f
.ends lna_analog
