lawake-lna startup: bias reference from zero current after EN rises
.include ../build/xschem/lna_ref.spice
.include ../build/xschem/lna_casc.spice

* Gear integration: the trapezoidal rule rings on the ammeter current.
.option method=gear

vdd vdd 0 {vdd}

* EN low from the operating point, rising at 20 ns with a 1 ns edge
ven en_s 0 pwl(0 0 20n 0 21n {vdd})
ren en_s en 1k

xref vdd 0 en iu icas ready lna_ref

* the DAC's PMOS diode on IU, and the cascode bias with its bypass on ICAS
viu vdd iu_s 0
xpd iu iu iu_s iu_s sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xcasc vdd 0 icas en vcas lna_casc
cg vcas 0 0.6p
cready ready 0 10f

.control
tran 0.1n 500n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) i(viu) v(ready) v(vcas)
.endc
.end
