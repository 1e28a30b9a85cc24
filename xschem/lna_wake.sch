v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS in the gates has L = 0.25, because the kit pfet at L = 0.15 leaks about 80 nA/um at ff and 85 C.} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=READY}
C {ipin.sym} -400 160 0 0 {name=p5 lab=HOLD}
C {opin.sym} -400 200 0 0 {name=p6 lab=ENI}
C {opin.sym} -400 240 0 0 {name=p7 lab=ENB}
C {opin.sym} -400 280 0 0 {name=p8 lab=FS}
C {opin.sym} -400 320 0 0 {name=p9 lab=BOOST}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enable_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {small input stage on the pin} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=enable_n}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MEPp L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=enable}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=enable_n}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MEPn L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=enable}
C {lab_pin.sym} 220 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=enable_n}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MEOp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=ENI}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=enable_n}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
T {drives the blocks' enable gates} 460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MEOn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=ENI}
C {lab_pin.sym} 420 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l23 lab=enable_n}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MEBp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=ENB}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=enable}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
T {drives the power-down pull-downs} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MEBn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} 620 130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l31 lab=enable}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MTRpa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=trigger_n}
C {lab_pin.sym} 20 370 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=READY}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MTRpb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l37 lab=trigger_n}
C {lab_pin.sym} 220 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=enable}
C {lab_pin.sym} 220 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MTRna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=trigger_n}
C {lab_pin.sym} 20 530 0 1 {name=l42 lab=TR_x}
C {lab_pin.sym} -20 500 0 0 {name=l43 lab=READY}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTRnb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=TR_x}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=enable}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MTDp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l49 lab=trigger}
C {lab_pin.sym} 420 370 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=trigger_n}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MTDn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=trigger}
C {lab_pin.sym} 420 530 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l55 lab=trigger_n}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RT W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 1 {name=l57 lab=trigger}
C {lab_pin.sym} 600 430 0 1 {name=l58 lab=timing}
C {lab_pin.sym} 580 400 0 0 {name=l59 lab=VSS}
T {about 67 kohm, with CT the release comes 66 to 112 ns after READY over the corners and crossings} 660 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CT model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l60 lab=timing}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=VSS}
T {2 pF MIM} 860 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MTR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l62 lab=timing}
C {lab_pin.sym} 1020 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l64 lab=enable_n}
C {lab_pin.sym} 1020 400 0 1 {name=l65 lab=VSS}
T {clears the timing node within a few ns of EN low} 1060 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MTTp L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=late_n}
C {lab_pin.sym} 1220 370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=timing}
C {lab_pin.sym} 1220 400 0 1 {name=l69 lab=VDD}
T {long L limits the crowbar current on the slow ramp} 1260 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MTTn L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l70 lab=late_n}
C {lab_pin.sym} 1220 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l72 lab=timing}
C {lab_pin.sym} 1220 500 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MTSp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l74 lab=late}
C {lab_pin.sym} 1420 370 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l76 lab=late_n}
C {lab_pin.sym} 1420 400 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MTSn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l78 lab=late}
C {lab_pin.sym} 1420 530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l80 lab=late_n}
C {lab_pin.sym} 1420 500 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MTBp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l82 lab=early}
C {lab_pin.sym} 1620 370 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l84 lab=late}
C {lab_pin.sym} 1620 400 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MTBn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l86 lab=early}
C {lab_pin.sym} 1620 530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l88 lab=late}
C {lab_pin.sym} 1620 500 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPNpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l90 lab=pulse_n}
C {lab_pin.sym} 20 870 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l92 lab=READY}
C {lab_pin.sym} 20 900 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MPNpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l94 lab=pulse_n}
C {lab_pin.sym} 220 870 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l96 lab=enable}
C {lab_pin.sym} 220 900 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPNpc L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l98 lab=pulse_n}
C {lab_pin.sym} 420 870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l100 lab=early}
C {lab_pin.sym} 420 900 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MPNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l102 lab=pulse_n}
C {lab_pin.sym} 20 1030 0 1 {name=l103 lab=PN_x}
C {lab_pin.sym} -20 1000 0 0 {name=l104 lab=READY}
C {lab_pin.sym} 20 1000 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MPNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l106 lab=PN_x}
C {lab_pin.sym} 20 1130 0 1 {name=l107 lab=PN_y}
C {lab_pin.sym} -20 1100 0 0 {name=l108 lab=enable}
C {lab_pin.sym} 20 1100 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MPNnc L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l110 lab=PN_y}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=early}
C {lab_pin.sym} 20 1200 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MBOp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l114 lab=BOOST}
C {lab_pin.sym} 620 870 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l116 lab=pulse_n}
C {lab_pin.sym} 620 900 0 1 {name=l117 lab=VDD}
T {lna_core boost switches and the DAC's boost gates} 660 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MBOn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l118 lab=BOOST}
C {lab_pin.sym} 620 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l120 lab=pulse_n}
C {lab_pin.sym} 620 1000 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MHIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l122 lab=hold_n}
C {lab_pin.sym} 820 870 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l124 lab=HOLD}
C {lab_pin.sym} 820 900 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MHIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l126 lab=hold_n}
C {lab_pin.sym} 820 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l128 lab=HOLD}
C {lab_pin.sym} 820 1000 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MFOpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l130 lab=fast}
C {lab_pin.sym} 1020 870 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l132 lab=pulse_n}
C {lab_pin.sym} 1020 900 0 1 {name=l133 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MFOpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l134 lab=fast}
C {lab_pin.sym} 1220 870 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l136 lab=hold_n}
C {lab_pin.sym} 1220 900 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MFOna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l138 lab=fast}
C {lab_pin.sym} 1020 1030 0 1 {name=l139 lab=FO_x}
C {lab_pin.sym} 980 1000 0 0 {name=l140 lab=pulse_n}
C {lab_pin.sym} 1020 1000 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MFOnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l142 lab=FO_x}
C {lab_pin.sym} 1020 1130 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l144 lab=hold_n}
C {lab_pin.sym} 1020 1100 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MFEpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l146 lab=fast_n}
C {lab_pin.sym} 1420 870 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l148 lab=fast}
C {lab_pin.sym} 1420 900 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MFEpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l150 lab=fast_n}
C {lab_pin.sym} 1620 870 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l152 lab=enable}
C {lab_pin.sym} 1620 900 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MFEna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l154 lab=fast_n}
C {lab_pin.sym} 1420 1030 0 1 {name=l155 lab=FE_x}
C {lab_pin.sym} 1380 1000 0 0 {name=l156 lab=fast}
C {lab_pin.sym} 1420 1000 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MFEnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l158 lab=FE_x}
C {lab_pin.sym} 1420 1130 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l160 lab=enable}
C {lab_pin.sym} 1420 1100 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MFDp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l162 lab=FS}
C {lab_pin.sym} 1820 870 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=l164 lab=fast_n}
C {lab_pin.sym} 1820 900 0 1 {name=l165 lab=VDD}
T {fast-start switch gate} 1860 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MFDn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l166 lab=FS}
C {lab_pin.sym} 1820 1030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l168 lab=fast_n}
C {lab_pin.sym} 1820 1000 0 1 {name=l169 lab=VSS}
