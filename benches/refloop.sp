lawake-lna refloop: loop gain of the bias reference amplifier
.include ../build/xschem/lna_ref.spice
.include ../build/xschem/lna_casc.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k

* The loop is read at the amplifier output VG, which every path of the loop
* passes through. Copy a runs closed. Copy b has its amplifier inputs VA and
* VB held at AC ground by 1 F, which leaves the DC point alone. With the same
* 1 A injected into both, T = Zb / Za - 1.
xa vdd 0 en iu_a icas_a ready_a lna_ref
xpa iu_a iu_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xca vdd 0 icas_a en vcas_a lna_casc
iinj_a 0 xa.vg dc 0 ac 1

xb vdd 0 en iu_b icas_b ready_b lna_ref
xpb iu_b iu_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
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
