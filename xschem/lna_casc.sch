v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -290 0 0 {name=p3 lab=ICAS}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -230 0 0 {name=p5 lab=VCAS}
T {CURRENT FROM THE REFERENCE} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MD L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=ICAS}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ICAS}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {diode for the 8 uA sink in lna_ref} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MU L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=ICAS}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=VDD}
T {gate line to VDD at EN low} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MO L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VCAS}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=ICAS}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=VDD}
T {x5, 40 uA: charges the bypass in about 150 ns; lvt keeps 0.4 V under VDD at ss, -40 C} 60 -80 0 0 0.2 0.2 {}
T {REPLICA STACK} 800 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MR L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l13 lab=VCAS}
C {lab_pin.sym} 780 -300 0 0 {name=l14 lab=VCAS}
C {lab_pin.sym} 820 -270 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 820 -300 0 1 {name=l16 lab=VSS}
T {M2 at 2 mA over 300 um, scaled to 40 uA, with the same source lift} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -180 0 0 {name=RD W=1 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -210 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 800 -150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 780 -180 0 0 {name=l19 lab=VSS}
T {0.35 V at 40 uA; it scales with R1, so M1 keeps about 0.35 V of Vds} 840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -60 0 0 {name=CB model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 1 {name=l20 lab=VCAS}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=VSS}
T {2 pF bypass, 90 ohm at 900 MHz} 840 -80 0 0 0.2 0.2 {}
T {POWER-DOWN} 1600 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l22 lab=VCAS}
C {lab_pin.sym} 1580 -300 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 1620 -270 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l25 lab=VSS}
T {VCAS to VSS at EN low} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -180 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l26 lab=ENB}
C {lab_pin.sym} 1580 -180 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 1620 -210 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1620 -180 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l30 lab=ENB}
C {lab_pin.sym} 1580 -60 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 1620 -30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1620 -60 0 1 {name=l33 lab=VSS}
