lawake-lna powerdown: supply current with EN low and IREF tied to VSS
.include board.inc

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 100n {vddd})

vs src 0 0
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* TESTER PINS
* EN low, a reset at power-up, no clock, and IREF grounded by the board.
ven en 0 0
vrst rst_s 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_s rst_n 50
vclk trim_clk 0 0
vstart trim_start 0 0
vload code_load 0 0
vci ci 0 0
viref iref 0 0

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci ci ci ci ci
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top

.control
tran 1n 2u uic
meas tran current_vdd avg i(vdd) from=1.5u to=2u
meas tran current_vddd avg i(vddd) from=1.5u to=2u
meas tran current_iref avg i(viref) from=1.5u to=2u
let supply_ua = -1e6 * (current_vdd + current_vddd)
print supply_ua
print current_iref
.endc
.end
