lawake-lna trim: the search by the logic on transistors against 100 uA
.include board.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

vs src 0 0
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

.save v(trim_start) v(trim_done) v(trim_fail) v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(vdd) v(xdut.latch) v(xdut.xcomp.replica_top) v(xdut.sns) v(xdut.xcomp.reference_top) v(iref) @r.xdut.xdegen.rloss[i]

* Device bypass let flops change state between clock edges, and the default
* truncation-error tolerance let the comparator latch resolve in 0.3 ns steps.
.option bypass=0 trtol=1

.control
tran 1n 3.75u 0 20n
let core = @r.xdut.xdegen.rloss[i]
let latch = v(xdut.latch)
let drop_replica = v(xdut.xcomp.replica_top) - v(xdut.sns)
let drop_reference = v(xdut.xcomp.reference_top) - v(iref)
let trim_start = v(trim_start)
let trim_done = v(trim_done)
let trim_fail = v(trim_fail)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
set wr_singlescale
set wr_vecnames
wrdata trim.txt core trim_start trim_done trim_fail latch drop_replica drop_reference code0 code1 code2 code3 code4
.endc
.end
