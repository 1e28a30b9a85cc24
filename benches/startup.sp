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

* the DAC's diode on IU (40 units and the always-on switch, as in lna_dac), and
* the cascode bias with its bypass on ICAS
viu vdd iu_s 0
xpd nd iu iu_s iu_s sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=40 m=40
xps iu 0 nd iu_s sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=20 m=20
* the gates of the DAC's other 628 units, its cells and boost
xpg iu_s iu iu_s iu_s sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=628 m=628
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
