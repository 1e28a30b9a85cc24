lawake-lna ac: gain from the source's open-circuit voltage to RFOUT, and S11
.include board.inc
.include pins_static.inc
.include dc_trim.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* RF SOURCE AND LOAD
vs src 0 dc 0 ac 2
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* enabled
ven en_s 0 {vdd}
ren en_s en 50

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

.control
ac lin 121 600e6 1200e6
let s11 = db(v(in) - 1)
let gain = db(v(rfout) / 2)
meas ac gain_min_db min gain from=800e6 to=1000e6
meas ac s11_max_db max s11 from=800e6 to=1000e6
meas ac s11_900_db find s11 at=900e6
meas ac gain_900_db find gain at=900e6
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain s11
.endc
.end
