* Tester pins held still: no search, IREF open, and the code driven onto
* CODE_IN with CODE_LOAD high (dc_trim.inc sets vci0 to vci4). RST_N is low at DC,
* so every flop has a defined state in an operating point, and CODE_LOAD wins over
* it for the code. A transient releases it after 200 ns.
vrst rst_s 0 dc 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_s rst_n 50
vclk clk_s 0 0
rclk clk_s trim_clk 50
vstart start_s 0 0
rstart start_s trim_start 50
vload load_s 0 {vddd}
rload load_s code_load 50
vci0 ci0_s 0 0
vci1 ci1_s 0 0
vci2 ci2_s 0 0
vci3 ci3_s 0 0
vci4 ci4_s 0 {vddd}
rci0 ci0_s ci0 50
rci1 ci1_s ci1 50
rci2 ci2_s ci2 50
rci3 ci3_s ci3 50
rci4 ci4_s ci4 50
riref iref 0 1g
