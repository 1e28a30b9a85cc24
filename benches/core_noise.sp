lawake-lna core_noise: input-referred noise of the drawn core in its RF surroundings, biased by the macro's own blocks
.include board.inc
.include pins_static.inc
.include dc_trim.inc

* BLOCKS AROUND THE CORE
* Only lna_core is this configuration's cell. The blocks that bias it (lna_ref,
* lna_casc, lna_dac at the DC code, lna_wake) and the rest of its surroundings come
* from their xschem netlists, and the code reaches the DAC through the held logic's
* kit buffers as in the other top-level benches.
.include ../build/xschem/lna_feed.spice
.include ../build/xschem/lna_degen.spice
.include ../build/xschem/lna_tank.spice
.include ../build/xschem/lna_ref.spice
.include ../build/xschem/lna_casc.spice
.include ../build/xschem/lna_dac.spice
.include ../build/xschem/lna_wake.spice
.include ../build/xschem/lna_comp.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* RF SOURCE AND LOAD
vs src 0 dc 0 ac 1
rs src in 50
xlg in rfin rf_feed
cmix rfout 0 50f

* enabled
ven en_s 0 {vdd}
ren en_s en 50

xdut vdd vddd 0 rfin rfout en iref trim_clk trim_start rst_n code_load ci0 ci1 ci2 ci3 ci4
+ code0 code1 code2 code3 code4 trim_done trim_fail lna_top_held

.control
noise v(rfout) vs lin 21 800e6 1000e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
