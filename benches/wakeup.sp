lawake-lna wakeup: 900 MHz gain and core current after EN rises, from a settled power-down and after a short EN-low pulse
.include board.inc
.include pins_static.inc
.include dc_trim.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* The operating point is taken at DC with EN high for the code, and each
* transient starts from its own operating point with EN low, a settled
* power-down. The first rises at 20 ns and stays high. The second is high for
* 60 ns, low for 40 ns, then high, so the second one-shot must be as long as
* the first.
ven en_s 0 dc {vdd} pwl(0 0 20n 0 20.5n {vdd})
ren en_s en 50

* -40 dBm available from 50 ohm: 6.32 mV peak open-circuit
vs src 0 dc 0 sin(0 6.325m 900e6)
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* The logic holds still here (no TRIM_CLK edge, TRIM_START low, CODE_LOAD high), so kit buffers
* drive its held outputs in place of its transistors.
xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

.control
set wr_singlescale
set wr_vecnames

* The core current (M1's, through the tank, as dc_trim.inc reads it) at the DC
* code's operating point, which the end of each record must reach.
print dc_core_ma > wake_dc.txt

* The records run about 300 ns past the one-shot's end at ss and 85 C, the
* latest corner, because G settles its last millivolt through Rb with 130 to
* 200 ns.
save v(vdd) v(en) v(rfout) v(src) @r.xdut.xanalog.xtank.rloss[i] @r.xdut.xanalog.xtank.xrdeq.rbody[i] v(xdut.xanalog.fs)
+ v(xdut.xanalog.boost) v(xdut.xanalog.ready) v(xdut.xanalog.vcas) v(xdut.xanalog.bias) v(xdut.xanalog.g)

* SETTLED POWER-DOWN
tran 50p 720n 0 50p
let core = @r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i]
wrdata wake_settled.txt v(en) v(rfout) v(src) core v(xdut.xanalog.fs)
+ v(xdut.xanalog.boost) v(xdut.xanalog.ready) v(xdut.xanalog.vcas) v(xdut.xanalog.bias) v(xdut.xanalog.g)

* SHORT EN-LOW PULSE
let high = v(vdd)[0]
alter @ven[pwl] = [ 0 0 20n 0 20.5n $&high 80n $&high 80.5n 0 120n 0 120.5n $&high ]
tran 50p 820n 0 50p
let core = @r.xdut.xanalog.xtank.rloss[i] + @r.xdut.xanalog.xtank.xrdeq.rbody[i]
wrdata wake_pulse.txt v(en) v(rfout) v(src) core v(xdut.xanalog.fs)
+ v(xdut.xanalog.boost) v(xdut.xanalog.ready) v(xdut.xanalog.vcas) v(xdut.xanalog.bias) v(xdut.xanalog.g)
.endc
.end
