lawake-lna refloop: loop gain of the bias reference amplifier
.include ../build/xschem/lna_ref.spice
.include ../build/xschem/lna_casc.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k

* The loop is read at the amplifier output VG, which every path of the loop
* passes through. IU carries the DAC's diode and its always-on switch, as in
* lna_dac. Copy a runs closed. Copy b has its amplifier inputs VA and
* VB held at AC ground by 1 F, which leaves the DC point alone. With the same
* 1 A injected into both, T = Zb / Za - 1.
xa vdd 0 en iu_a icas_a ready_a lna_ref
xpa nd_a iu_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=40 m=40
xsa iu_a 0 nd_a vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=20 m=20
xca vdd 0 icas_a en vcas_a lna_casc
iinj_a 0 xa.vg dc 0 ac 1

xb vdd 0 en iu_b icas_b ready_b lna_ref
xpb nd_b iu_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=40 m=40
xsb iu_b 0 nd_b vdd sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=20 m=20
xcb vdd 0 icas_b en vcas_b lna_casc
iinj_b 0 xb.vg dc 0 ac 1
cva xb.va 0 1
cvb xb.vb 0 1

* cascode gates of lna_core on VCAS
cga vcas_a 0 0.6p
cgb vcas_b 0 0.6p

.control
op
ac dec 100 1e3 1e9
let loop = v(xb.vg) / v(xa.vg) - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
let unity_mhz = unity_hz / 1e6
print dc_gain_db unity_mhz phase_margin_deg
.endc
.end
