lawake-lna stability: impedance into RFIN from 1 MHz to 30 GHz
.include board.inc
.include pins_static.inc
.include dc_trim.inc

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* The pin is driven by a 1 A AC current beside its pad load and nothing else, so
* v(rfin) is the impedance that the gate coil sees.
* The 1 Gohm only gives the DC-blocked pin an operating point.
iin 0 rfin dc 0 ac 1
rpin rfin 0 1g
xpad rfin rf_pad
cmix rfout 0 50f

* enabled
ven en_s 0 {vdd}
ren en_s en 50

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

.control
ac dec 100 1e6 30e9
let resistance = real(v(rfin))
meas ac re_zin_min_ohm min resistance
meas ac re_zin_900_ohm find resistance at=900e6
.endc
.end
