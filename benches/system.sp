lawake-lna system: wake, the search by the logic against 100 uA, a 900 MHz tone, then the same search at DC
.include board.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* RF SOURCE AND LOAD
* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit. The tone starts once
* the search has ended and the bias has settled, so the long search runs with coarse
* time steps.
vs src 0 dc 0 sin(0 6.32m 900e6 3.74u)
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* TESTER PINS
* Reset until 30 ns, EN at 50 ns, TRIM_START just after the clock edge at 400 ns,
* once the wake is over. CODE_LOAD stays low, so the code at the end is the search's.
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

* DECISION AND TONE WINDOWS
* Sources on their own that only set breakpoints. At the project's reltol the
* comparator's decisions and the tone need short steps, and a tolerance tight enough
* for the tone over the whole run cost 18 to 23 minutes, so short steps are forced
* across each decision and across the last 30 ns, where the tone is read.
.include trim_windows.inc
.include tone_window.inc

* DC SEARCH INSTANCE
* The logic holds BUSY, HALF and the code in flops that no operating point can set, so
* the search at DC runs on a second copy of the analog blocks whose logic pins come
* from the sources below. EN holds it in power-down through the transient.
vsrc_dc src_dc 0 0
rs_dc src_dc in_dc 50
xlg_dc in_dc rfin_dc rf_feed
cmix_dc rfout_dc 0 50f
ven_dc en_dc_s 0 dc 0
ren_dc en_dc_s en_dc 50
xsink_dc iref_dc 0 tester_sink iref={iref}
xanalog_dc vdd 0 rfin_dc rfout_dc s1_dc en_dc iref_dc code0_dc code1_dc code2_dc code3_dc code4_dc
+ half_dc busy_dc latch_dc cmp_dc lna_analog
xdegen_dc s1_dc 0 lna_degen
vcode0_dc code0_dc_s 0 dc 0
vcode1_dc code1_dc_s 0 dc 0
vcode2_dc code2_dc_s 0 dc 0
vcode3_dc code3_dc_s 0 dc 0
vcode4_dc code4_dc_s 0 dc 0
vhalf_dc half_dc_s 0 dc 0
vbusy_dc busy_dc_s 0 dc 0
vlatch_dc latch_dc_s 0 dc 0
rcode0_dc code0_dc_s code0_dc 50
rcode1_dc code1_dc_s code1_dc 50
rcode2_dc code2_dc_s code2_dc 50
rcode3_dc code3_dc_s code3_dc 50
rcode4_dc code4_dc_s code4_dc 50
rhalf_dc half_dc_s half_dc 50
rbusy_dc busy_dc_s busy_dc 50
rlatch_dc latch_dc_s latch_dc 50

.save v(vddd) v(vdd) v(src) v(rfout) v(trim_done) v(trim_fail) v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(xanalog_dc.xcomp.replica_top) v(xanalog_dc.sns) v(xanalog_dc.xcomp.reference_top) v(iref_dc)

* Device bypass let flops change state between clock edges.
.option bypass=0

.control
tran 1n 3.8u 3.45u 20n

let high = v(vddd)[length(v(vddd)) - 1] / 2
let code = (v(code0)[length(v(code0)) - 1] gt high) + 2 * (v(code1)[length(v(code1)) - 1] gt high)
let code = code + 4 * (v(code2)[length(v(code2)) - 1] gt high) + 8 * (v(code3)[length(v(code3)) - 1] gt high)
let code = code + 16 * (v(code4)[length(v(code4)) - 1] gt high)
let search_ok = (v(trim_done) gt high) * (v(trim_fail) lt high)
echo "system_code = $&code"
set system_code = "$&code"
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(src) v(rfout) search_ok

* SEARCH AT DC
* The search's own rule on the second instance: sense switches closed and the
* fast-start switch held (BUSY high), the half-LSB cell off, and each trial from 16
* down cleared where the replica drop is above the reference drop, as the comparator
* clears it. Control variables are used because vectors stay behind in each op's plot.
let logic = 2 * high
let supply = v(vdd)[length(v(vdd)) - 1]
set logic = "$&logic"
alter ven_dc dc = $&supply
alter vbusy_dc dc = $logic
alter vhalf_dc dc = 0
set dc_code = 0
foreach bit 16 8 4 2 1
  let trial = $dc_code + $bit
  set trial = "$&trial"
  let b0 = $logic * ($trial % 2)
  let b1 = $logic * (floor($trial / 2) % 2)
  let b2 = $logic * (floor($trial / 4) % 2)
  let b3 = $logic * (floor($trial / 8) % 2)
  let b4 = $logic * (floor($trial / 16) % 2)
  alter vcode0_dc dc = $&b0
  alter vcode1_dc dc = $&b1
  alter vcode2_dc dc = $&b2
  alter vcode3_dc dc = $&b3
  alter vcode4_dc dc = $&b4
  op
  let replica = v(xanalog_dc.xcomp.replica_top) - v(xanalog_dc.sns)
  let reference = v(xanalog_dc.xcomp.reference_top) - v(iref_dc)
  let margin_mv = 1e3 * (replica - reference)
  echo "dc trial $trial: replica drop above the reference drop by $&margin_mv mV"
  if replica <= reference
    set dc_code = $trial
  end
end
let dc_code = $dc_code
let code_distance = abs($dc_code - $system_code)
echo "dc_code = $&dc_code"
echo "code_distance = $&code_distance"
.endc
.end
