lawake-lna model fit: tone sweep for compression and the wake transient at one corner
.include board.inc
.include pins_static.inc
.include dc_trim.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* The operating point of the code search is taken with EN high. The tone runs keep
* EN high, and the wake run starts from a settled power-down and raises EN at 20 ns.
ven en_s 0 dc {vdd} pwl(0 0 20n 0 20.5n {vdd})
ren en_s en 50

vs src 0 dc 0 sin(0 6.325m 900e6)
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

.control
set wr_singlescale
set wr_vecnames
let high = v(vdd)
set high = "$&high"
save v(src) v(rfout) v(en) @r.xdut.xanalog.xtank.rloss[i] @r.xdut.xanalog.xtank.xrdeq.rbody[i]

* TONE SWEEP
* Open-circuit peak amplitudes for -40, -25, -20, -17 and -14 dBm available from
* 50 ohm. Each run starts from its own operating point with EN high and is read
* over its last ten nanoseconds, nine periods.
alter @ven[pwl] = [ 0 $high 1u $high ]
set index = 0
foreach amplitude 6.325e-3 35.57e-3 63.25e-3 89.34e-3 126.2e-3
  alter @vs[sin] = [ 0 $amplitude 900e6 ]
  tran 20p 24n 0 20p
  wrdata model_tone_$index v(src) v(rfout)
  let index = $index + 1
  set index = "$&index"
end

* WAKE
* No tone, so the steps can be long. The core current, the tank's, is recorded from a
* settled power-down.
alter @vs[sin] = [ 0 0 900e6 ]
alter @ven[pwl] = [ 0 0 20n 0 20.5n $high ]
tran 0.1n 420n 0 0.5n
let core = @r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i]
wrdata model_wake.txt v(en) core
echo "fit done"
.endc
.end
