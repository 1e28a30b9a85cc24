lawake-lna system: wake, the search by the logic against 100 uA, then a 900 MHz tone
.include board.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* RF SOURCE AND LOAD
* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit. The tone starts once
* the search has ended, so the long search runs with coarse time steps.
vs src 0 dc 0 sin(0 6.32m 900e6 3.5u)
rs src in 50
xlg in rfin gate_coil
cmix rfout 0 50f

* TESTER PINS
* Reset until 30 ns, EN at 50 ns, TRIM_START just after the clock edge at 400 ns,
* once the wake is over.
ven en_s 0 pwl(0 0 50n 0 50.5n {vdd})
ren en_s en 50
vrst rst_s 0 pwl(0 0 30n 0 31n {vddd})
rrst rst_s rst_n 50
.include trim_clock.inc
rclk clk_s trim_clk 50
vstart start_s 0 pwl(0 0 402n 0 403n {vddd} 602n {vddd} 603n 0)
rstart start_s trim_start 50
vci ci 0 0
rci ci code_load 50
xsink iref 0 tester_sink iref={iref}

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci ci ci ci ci
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top

.save v(vddd) v(src) v(rfout) v(trim_done) v(trim_fail) v(code0) v(code1) v(code2) v(code3) v(code4)

* Device bypass let flops change state between clock edges. At the default
* tolerance the tone read 0.8 dB under the ac bench at tt, so it is tightened here.
.option bypass=0 reltol=1e-4

.control
tran 1n 3.8u 3.45u 20n
let high = v(vddd)[length(v(vddd)) - 1] / 2
let done = v(trim_done)[length(v(trim_done)) - 1]
let fail = v(trim_fail)[length(v(trim_fail)) - 1]
let code = (v(code0)[length(v(code0)) - 1] gt high) + 2 * (v(code1)[length(v(code1)) - 1] gt high)
let code = code + 4 * (v(code2)[length(v(code2)) - 1] gt high) + 8 * (v(code3)[length(v(code3)) - 1] gt high)
let code = code + 16 * (v(code4)[length(v(code4)) - 1] gt high)
let search_ok = (v(trim_done) gt high) * (v(trim_fail) lt high)
echo "system_code = $&code"
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src) v(rfout) search_ok
.endc
.end
