lawake-lna trim: the search by the logic in a cosimulation, on the analog blocks on transistors, against 100 uA
.include board.inc
.include trim_cosim.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

vs src 0 0
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* TESTER PINS
* Reset until 30 ns, EN at 50 ns, TRIM_START just after the clock edge at 400 ns,
* once the wake is over. The flops are in Icarus, so TRIM_CLK needs no stepped edges.
ven en_s 0 pwl(0 0 50n 0 50.5n {vdd})
ren en_s en 50
vrst rst_s 0 pwl(0 0 30n 0 31n {vddd})
rrst rst_s rst_n 50
vclk clk_s 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clk_s trim_clk 50
vstart start_s 0 pwl(0 0 402n 0 403n {vddd} 602n {vddd} 603n 0)
rstart start_s trim_start 50
vci ci 0 0
rci ci code_load 50
xsink iref 0 tester_sink iref={iref}

* MACRO
xanalog vdd 0 rfin rfout s1 en iref code0 code1 code2 code3 code4 half busy latch cmp lna_analog
xdegen s1 0 lna_degen
xtrim vddd 0 trim_clk rst_n en trim_start cmp ci ci ci ci ci code_load
+ code0 code1 code2 code3 code4 trim_done trim_fail busy latch half lna_trim_cosim

* DECISION WINDOWS
* A source on its own that only sets breakpoints, so that the comparator regenerates
* on short steps.
.include trim_windows.inc

.save v(vddd) v(trim_start) v(trim_done) v(trim_fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(window)
.save v(latch) v(xanalog.xcomp.replica_top) v(xanalog.sns) v(xanalog.xcomp.reference_top) v(iref)
.save @r.xanalog.xtank.rloss[i] @r.xanalog.xtank.xrdeq.rbody[i]
.save v(xanalog.xcomp.gate_replica) v(xanalog.xcomp.gate_reference)

* Device bypass is off, as on the other top-level benches.
.option bypass=0

.control
* ngspice cuts trtol to 1 for the whole run once the deck has an XSPICE device, which
* costs the time that the decision windows save. xtrtol keeps the default of 7.
set xtrtol = 7
tran 1n 3.75u 0 20n
let core = @r.xanalog.xtank.rloss[i] + @r.xanalog.xtank.xrdeq.rbody[i]
let latch = v(latch)
let window = v(window)
let drop_replica = v(xanalog.xcomp.replica_top) - v(xanalog.sns)
let drop_reference = v(xanalog.xcomp.reference_top) - v(iref)
let input = v(xanalog.xcomp.gate_replica) - v(xanalog.xcomp.gate_reference)
let trim_start = v(trim_start)
let trim_done = v(trim_done)
let trim_fail = v(trim_fail)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let vddd = v(vddd)
set wr_singlescale
set wr_vecnames
wrdata trim.txt vddd core trim_start trim_done trim_fail latch window drop_replica drop_reference input code0 code1 code2 code3 code4
.endc
.end
