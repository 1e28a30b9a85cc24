lawake-lna power: supply power enabled and trimmed, from a transient
.include board.inc
.include pins_static.inc
.include dc_trim.inc

* Supplies ramp from zero, so every latch and flop starts from a real power-up
* and not from an operating point that may sit on a metastable state.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 100n {vddd})

vs src 0 0
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* enabled
ven en_s 0 {vdd}
ren en_s en 50

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top

.control
tran 1n 1.5u uic
meas tran current_vdd avg i(vdd) from=1.2u to=1.5u
meas tran current_vddd avg i(vddd) from=1.2u to=1.5u
let supply_mw = -1e3 * (current_vdd * v(vdd)[length(v(vdd)) - 1] + current_vddd * v(vddd)[length(v(vddd)) - 1])
print supply_mw
.endc
.end
