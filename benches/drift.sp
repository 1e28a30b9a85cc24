lawake-lna drift: core current at the corner on the code trimmed at 27 C and 1.8 V
.include board.inc
.include pins_static.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en_s 0 {vdd}
ren en_s en 50

vs src 0 0
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* The logic holds still here (no TRIM_CLK edge, TRIM_START low, CODE_LOAD high), so kit buffers
* drive its held outputs in place of its transistors.
xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

* TRIM AT 27 C AND 1.8 V
* The same process corner and mismatch sample, as on the tester.
.control
op
let corner_vdd = v(vdd)
set corner_vdd = "$&corner_vdd"
let corner_vddd = v(vddd)
set corner_vddd = "$&corner_vddd"
set corner_temp = $temp
option temp=27
alter vdd dc = 1.8
alter vddd dc = 1.8
alter ven dc = 1.8
alter vload dc = 1.8
.endc

.include dc_trim.inc

* USE AT THE CORNER
.control
set trimmed_ma = "$&dc_core_ma"
option temp=$corner_temp
alter vdd dc = $corner_vdd
alter vddd dc = $corner_vddd
alter ven dc = $corner_vdd
let b0 = $corner_vddd * ($code % 2)
let b1 = $corner_vddd * (floor($code / 2) % 2)
let b2 = $corner_vddd * (floor($code / 4) % 2)
let b3 = $corner_vddd * (floor($code / 8) % 2)
let b4 = $corner_vddd * (floor($code / 16) % 2)
alter vci0 dc = $&b0
alter vci1 dc = $&b1
alter vci2 dc = $&b2
alter vci3 dc = $&b3
alter vci4 dc = $&b4
alter vload dc = $corner_vddd
op
let held_ma = 1e3 * (@r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i])
let trimmed_ma = $trimmed_ma
let drift_pct = 100 * (held_ma / trimmed_ma - 1)
let trim_code = $code
print trim_code trimmed_ma held_ma drift_pct
.endc
.end
