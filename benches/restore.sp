lawake-lna restore: a stored code loaded after a power-up reset, with no tester
.include board.inc
.include dc_trim.inc

* SUPPLIES AND PINS
* The operating point (DC values) finds the code nearest 2.0 mA with RST_N low and
* CODE_LOAD high. The transient then powers the part up from zero as a receiver
* does: reset until 300 ns, CODE_LOAD pulsed at 350 ns with TRIM_CLK stopped and
* IREF open, EN at 450 ns.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 100n {vddd})
vrst rst_s 0 dc 0 pwl(0 0 300n 0 301n {vddd})
rrst rst_s rst_n 50
vload load_s 0 dc {vddd} pwl(0 0 350n 0 351n {vddd} 400n {vddd} 401n 0)
rload load_s code_load 50
ven en_s 0 dc {vdd} pwl(0 0 450n 0 450.5n {vdd})
ren en_s en 50
vclk clk_s 0 0
rclk clk_s trim_clk 50
vstart start_s 0 0
rstart start_s trim_start 50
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

vs src 0 0
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top

.save v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4)
.save @r.xdut.xanalog.xtank.rloss[i] @r.xdut.xanalog.xtank.xrdeq.rbody[i]

* The code pins are read before the load to show that reset left 16 there.
.control
set stored_code = "$&dc_code"
set stored_ma = "$&dc_core_ma"
tran 1n 1.5u 0 10n uic
let core = @r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i]
meas tran restored_a avg core from=1.3u to=1.5u
let restored_ma = 1e3 * restored_a
let stored_ma = $stored_ma
let restore_error_pct = 100 * (restored_ma / stored_ma - 1)
let high = v(vddd)[length(v(vddd)) - 1] / 2
let last = length(v(code0)) - 1
let code = (v(code0)[last] gt high) + 2 * (v(code1)[last] gt high) + 4 * (v(code2)[last] gt high)
let code = code + 8 * (v(code3)[last] gt high) + 16 * (v(code4)[last] gt high)
let stored_code = $stored_code
let code_error = abs(code - stored_code)
meas tran reset0 find v(code0) at=330n
meas tran reset1 find v(code1) at=330n
meas tran reset2 find v(code2) at=330n
meas tran reset3 find v(code3) at=330n
meas tran reset4 find v(code4) at=330n
let reset_code = (reset0 gt high) + 2 * (reset1 gt high) + 4 * (reset2 gt high) + 8 * (reset3 gt high) + 16 * (reset4 gt high)
print stored_code reset_code code code_error stored_ma restored_ma restore_error_pct
.endc
.end
