v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS in the gates has L = 0.25, because the kit pfet at L = 0.15 leaks about 80 nA/um at ff and 85 C.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=READY}
C {ipin.sym} -400 160 0 0 {name=p5 lab=HOLD}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VCAS}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ICAS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=BIAS}
C {opin.sym} -400 320 0 0 {name=p9 lab=ENI}
C {opin.sym} -400 360 0 0 {name=p10 lab=ENB}
C {opin.sym} -400 400 0 0 {name=p11 lab=FS}
C {opin.sym} -400 440 0 0 {name=p12 lab=BOOST}
T {ENABLE} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=enable_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=enable_n}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {MEI: small input stage on the pin} 1100 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MEPp L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=enable}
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
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=ENI}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=enable_n}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MEOn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=ENI}
C {lab_pin.sym} 420 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l23 lab=enable_n}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
T {MEO: drives the blocks' enable gates} 1100 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MEBpa L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=ENB}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=enable}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MEBpb L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l30 lab=ENB}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=cascode_up}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MEBna L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=ENB}
C {lab_pin.sym} 620 130 0 1 {name=l34 lab=EB_x}
C {lab_pin.sym} 580 100 0 0 {name=l35 lab=enable}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MEBnb L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=EB_x}
C {lab_pin.sym} 620 230 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=cascode_up}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
T {MEB: ENB holds G and BIAS at VSS until the cascode bias is
up, so the starved replica cannot lift BIAS towards VDD} 1100 80 0 0 0.25 0.25 {}
T {CASCODE DETECTOR} 0 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MDP L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=detect}
C {lab_pin.sym} -20 450 0 0 {name=l43 lab=ICAS}
C {lab_pin.sym} 20 450 0 1 {name=l44 lab=VDD}
T {MDP: a tenth of MO in lna_casc, 4 uA} 700 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MDN L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l45 lab=detect}
C {lab_pin.sym} 20 580 0 1 {name=l46 lab=detect_source}
C {lab_pin.sym} -20 550 0 0 {name=l47 lab=VCAS}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RDS W=1 L=65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 680 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 0 620 0 1 {name=l50 lab=detect_source}
C {lab_pin.sym} -20 650 0 0 {name=l51 lab=VSS}
T {MDN, RDS: MR and RD of lna_casc at 2/5 of their current:
detect falls once the replica carries a quarter of its final
current, with VCAS at 0.90 to 0.97 V over the corners} 700 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MDR L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l53 lab=detect}
C {lab_pin.sym} 180 450 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 220 450 0 1 {name=l55 lab=VDD}
T {MDR: reset at EN low} 700 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MDIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l57 lab=cascode_up}
C {lab_pin.sym} 380 450 0 0 {name=l58 lab=detect}
C {lab_pin.sym} 420 450 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MDIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l60 lab=cascode_up}
C {lab_pin.sym} 420 580 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 380 550 0 0 {name=l62 lab=detect}
C {lab_pin.sym} 420 550 0 1 {name=l63 lab=VSS}
T {TIMERS} 0 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MTGpa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=trigger_n}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=READY}
C {lab_pin.sym} 20 900 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MTGpb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l69 lab=trigger_n}
C {lab_pin.sym} 180 900 0 0 {name=l70 lab=cascode_up}
C {lab_pin.sym} 220 900 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MTGpc L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l73 lab=trigger_n}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 420 900 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MTGna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l76 lab=trigger_n}
C {lab_pin.sym} 20 1030 0 1 {name=l77 lab=TG_x}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=READY}
C {lab_pin.sym} 20 1000 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MTGnb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l80 lab=TG_x}
C {lab_pin.sym} 20 1130 0 1 {name=l81 lab=TG_y}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=cascode_up}
C {lab_pin.sym} 20 1100 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MTGnc L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l84 lab=TG_y}
C {lab_pin.sym} 20 1230 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=enable}
C {lab_pin.sym} 20 1200 0 1 {name=l87 lab=VSS}
T {MTG: the one-shot starts on READY and the cascode bias both} 0 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MTDp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=l89 lab=trigger}
C {lab_pin.sym} 780 900 0 0 {name=l90 lab=trigger_n}
C {lab_pin.sym} 820 900 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MTDn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l92 lab=trigger}
C {lab_pin.sym} 820 1030 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l94 lab=trigger_n}
C {lab_pin.sym} 820 1000 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MTTp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1020 930 0 1 {name=l97 lab=timer_drive}
C {lab_pin.sym} 980 900 0 0 {name=l98 lab=trigger_n}
C {lab_pin.sym} 1020 900 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MTTn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l100 lab=timer_drive}
C {lab_pin.sym} 1020 1030 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l102 lab=trigger_n}
C {lab_pin.sym} 1020 1000 0 1 {name=l103 lab=VSS}
T {MTT: drives the three timer resistors without droop} 0 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 930 0 1 {name=l104 lab=boost_timing}
C {lab_pin.sym} 1200 870 0 1 {name=l105 lab=timer_drive}
C {lab_pin.sym} 1180 900 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CB model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l107 lab=boost_timing}
C {lab_pin.sym} 1200 1030 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MBR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l109 lab=boost_timing}
C {lab_pin.sym} 1220 1130 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l111 lab=enable_n}
C {lab_pin.sym} 1220 1100 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MBTp L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1420 930 0 1 {name=l114 lab=boost_open}
C {lab_pin.sym} 1380 900 0 0 {name=l115 lab=boost_timing}
C {lab_pin.sym} 1420 900 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MBTn L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l117 lab=boost_open}
C {lab_pin.sym} 1420 1030 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l119 lab=boost_timing}
C {lab_pin.sym} 1420 1000 0 1 {name=l120 lab=VSS}
T {RB, CB: 37 kohm and 1 pF: boost for 26 ns at tt (20 to 36 ns
over the corners), long enough to charge G} 1200 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=RS W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 930 0 1 {name=l121 lab=strong_timing}
C {lab_pin.sym} 1800 870 0 1 {name=l122 lab=timer_drive}
C {lab_pin.sym} 1780 900 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CS model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l124 lab=strong_timing}
C {lab_pin.sym} 1800 1030 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MSR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l126 lab=strong_timing}
C {lab_pin.sym} 1820 1130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=l128 lab=enable_n}
C {lab_pin.sym} 1820 1100 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MSTp L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 2020 930 0 1 {name=l131 lab=strong_open}
C {lab_pin.sym} 1980 900 0 0 {name=l132 lab=strong_timing}
C {lab_pin.sym} 2020 900 0 1 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MSTn L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l134 lab=strong_open}
C {lab_pin.sym} 2020 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l136 lab=strong_timing}
C {lab_pin.sym} 2020 1000 0 1 {name=l137 lab=VSS}
T {RS, CS: 65 kohm and 1 pF: the switch stays hard on 14 to 27
ns past the boost, so G follows the step that the end of the
boost leaves on BIAS} 1800 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2400 900 0 0 {name=RW W=0.35 L=156 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 930 0 1 {name=l138 lab=weak_timing}
C {lab_pin.sym} 2400 870 0 1 {name=l139 lab=timer_drive}
C {lab_pin.sym} 2380 900 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=CW model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l141 lab=weak_timing}
C {lab_pin.sym} 2400 1030 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MWR L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l143 lab=weak_timing}
C {lab_pin.sym} 2420 1130 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 2380 1100 0 0 {name=l145 lab=enable_n}
C {lab_pin.sym} 2420 1100 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=MWTp L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2620 930 0 1 {name=l148 lab=weak_open}
C {lab_pin.sym} 2580 900 0 0 {name=l149 lab=weak_timing}
C {lab_pin.sym} 2620 900 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MWTn L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l151 lab=weak_open}
C {lab_pin.sym} 2620 1030 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2580 1000 0 0 {name=l153 lab=weak_timing}
C {lab_pin.sym} 2620 1000 0 1 {name=l154 lab=VSS}
T {RW, CW: 145 kohm and 2 pF: the one-shot ends 140 to 230 ns
after it starts, after IU has settled at every corner} 2400 1250 0 0 0.25 0.25 {}
T {MBR, MSR, MWR: each timing node is cleared within a few ns
of EN low, so a short EN-low pulse restarts every timer.} 3000 880 0 0 0.25 0.25 {}
T {PHASES} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MBNpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 20 1630 0 1 {name=l156 lab=boost_n}
C {lab_pin.sym} -20 1600 0 0 {name=l157 lab=trigger}
C {lab_pin.sym} 20 1600 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MBNpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 220 1630 0 1 {name=l160 lab=boost_n}
C {lab_pin.sym} 180 1600 0 0 {name=l161 lab=boost_open}
C {lab_pin.sym} 220 1600 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MBNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l163 lab=boost_n}
C {lab_pin.sym} 20 1730 0 1 {name=l164 lab=BN_x}
C {lab_pin.sym} -20 1700 0 0 {name=l165 lab=trigger}
C {lab_pin.sym} 20 1700 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MBNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l167 lab=BN_x}
C {lab_pin.sym} 20 1830 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l169 lab=boost_open}
C {lab_pin.sym} 20 1800 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MBOp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 420 1630 0 1 {name=l172 lab=BOOST}
C {lab_pin.sym} 380 1600 0 0 {name=l173 lab=boost_n}
C {lab_pin.sym} 420 1600 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MBOn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l175 lab=BOOST}
C {lab_pin.sym} 420 1730 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 380 1700 0 0 {name=l177 lab=boost_n}
C {lab_pin.sym} 420 1700 0 1 {name=l178 lab=VSS}
T {MBO: lna_core boost switches and the DAC boost gates} 0 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MSNpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 620 1630 0 1 {name=l180 lab=strong_pulse_n}
C {lab_pin.sym} 580 1600 0 0 {name=l181 lab=trigger}
C {lab_pin.sym} 620 1600 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MSNpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 820 1630 0 1 {name=l184 lab=strong_pulse_n}
C {lab_pin.sym} 780 1600 0 0 {name=l185 lab=strong_open}
C {lab_pin.sym} 820 1600 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MSNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l187 lab=strong_pulse_n}
C {lab_pin.sym} 620 1730 0 1 {name=l188 lab=SN_x}
C {lab_pin.sym} 580 1700 0 0 {name=l189 lab=trigger}
C {lab_pin.sym} 620 1700 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MSNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l191 lab=SN_x}
C {lab_pin.sym} 620 1830 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 580 1800 0 0 {name=l193 lab=strong_open}
C {lab_pin.sym} 620 1800 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPNpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1020 1630 0 1 {name=l196 lab=pulse_n}
C {lab_pin.sym} 980 1600 0 0 {name=l197 lab=trigger}
C {lab_pin.sym} 1020 1600 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPNpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1220 1630 0 1 {name=l200 lab=pulse_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l201 lab=weak_open}
C {lab_pin.sym} 1220 1600 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MPNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l203 lab=pulse_n}
C {lab_pin.sym} 1020 1730 0 1 {name=l204 lab=PN_x}
C {lab_pin.sym} 980 1700 0 0 {name=l205 lab=trigger}
C {lab_pin.sym} 1020 1700 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MPNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l207 lab=PN_x}
C {lab_pin.sym} 1020 1830 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 980 1800 0 0 {name=l209 lab=weak_open}
C {lab_pin.sym} 1020 1800 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1420 1630 0 1 {name=l212 lab=pulse}
C {lab_pin.sym} 1380 1600 0 0 {name=l213 lab=pulse_n}
C {lab_pin.sym} 1420 1600 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=MPIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l215 lab=pulse}
C {lab_pin.sym} 1420 1730 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1380 1700 0 0 {name=l217 lab=pulse_n}
C {lab_pin.sym} 1420 1700 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MHNpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1620 1630 0 1 {name=l220 lab=hold_n}
C {lab_pin.sym} 1580 1600 0 0 {name=l221 lab=HOLD}
C {lab_pin.sym} 1620 1600 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MHNpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1820 1630 0 1 {name=l224 lab=hold_n}
C {lab_pin.sym} 1780 1600 0 0 {name=l225 lab=enable}
C {lab_pin.sym} 1820 1600 0 1 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MHNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=l227 lab=hold_n}
C {lab_pin.sym} 1620 1730 0 1 {name=l228 lab=HN_x}
C {lab_pin.sym} 1580 1700 0 0 {name=l229 lab=HOLD}
C {lab_pin.sym} 1620 1700 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MHNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l231 lab=HN_x}
C {lab_pin.sym} 1620 1830 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 1580 1800 0 0 {name=l233 lab=enable}
C {lab_pin.sym} 1620 1800 0 1 {name=l234 lab=VSS}
T {MHN: a search holds the switch hard on} 1600 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MSGpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 2020 1630 0 1 {name=l236 lab=strong}
C {lab_pin.sym} 1980 1600 0 0 {name=l237 lab=strong_pulse_n}
C {lab_pin.sym} 2020 1600 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=MSGpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2220 1630 0 1 {name=l240 lab=strong}
C {lab_pin.sym} 2180 1600 0 0 {name=l241 lab=hold_n}
C {lab_pin.sym} 2220 1600 0 1 {name=l242 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=MSGna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=l243 lab=strong}
C {lab_pin.sym} 2020 1730 0 1 {name=l244 lab=SG_x}
C {lab_pin.sym} 1980 1700 0 0 {name=l245 lab=strong_pulse_n}
C {lab_pin.sym} 2020 1700 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MSGnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l247 lab=SG_x}
C {lab_pin.sym} 2020 1830 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 1980 1800 0 0 {name=l249 lab=hold_n}
C {lab_pin.sym} 2020 1800 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MSIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2420 1630 0 1 {name=l252 lab=strong_n}
C {lab_pin.sym} 2380 1600 0 0 {name=l253 lab=strong}
C {lab_pin.sym} 2420 1600 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1700 0 0 {name=MSIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l255 lab=strong_n}
C {lab_pin.sym} 2420 1730 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 2380 1700 0 0 {name=l257 lab=strong}
C {lab_pin.sym} 2420 1700 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MWGpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 2620 1630 0 1 {name=l260 lab=weak_n}
C {lab_pin.sym} 2580 1600 0 0 {name=l261 lab=pulse}
C {lab_pin.sym} 2620 1600 0 1 {name=l262 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1600 0 0 {name=MWGpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 2820 1630 0 1 {name=l264 lab=weak_n}
C {lab_pin.sym} 2780 1600 0 0 {name=l265 lab=strong_n}
C {lab_pin.sym} 2820 1600 0 1 {name=l266 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1700 0 0 {name=MWGna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1670 0 1 {name=l267 lab=weak_n}
C {lab_pin.sym} 2620 1730 0 1 {name=l268 lab=WG_x}
C {lab_pin.sym} 2580 1700 0 0 {name=l269 lab=pulse}
C {lab_pin.sym} 2620 1700 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1800 0 0 {name=MWGnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l271 lab=WG_x}
C {lab_pin.sym} 2620 1830 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 2580 1800 0 0 {name=l273 lab=strong_n}
C {lab_pin.sym} 2620 1800 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=MWIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 3020 1630 0 1 {name=l276 lab=weak}
C {lab_pin.sym} 2980 1600 0 0 {name=l277 lab=weak_n}
C {lab_pin.sym} 3020 1600 0 1 {name=l278 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=MWIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1670 0 1 {name=l279 lab=weak}
C {lab_pin.sym} 3020 1730 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 2980 1700 0 0 {name=l281 lab=weak_n}
C {lab_pin.sym} 3020 1700 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=MFGpa L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 3220 1630 0 1 {name=l284 lab=off_n}
C {lab_pin.sym} 3180 1600 0 0 {name=l285 lab=pulse_n}
C {lab_pin.sym} 3220 1600 0 1 {name=l286 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1600 0 0 {name=MFGpb L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1570 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 3420 1630 0 1 {name=l288 lab=off_n}
C {lab_pin.sym} 3380 1600 0 0 {name=l289 lab=strong_n}
C {lab_pin.sym} 3420 1600 0 1 {name=l290 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1700 0 0 {name=MFGna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1670 0 1 {name=l291 lab=off_n}
C {lab_pin.sym} 3220 1730 0 1 {name=l292 lab=FG_x}
C {lab_pin.sym} 3180 1700 0 0 {name=l293 lab=pulse_n}
C {lab_pin.sym} 3220 1700 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=MFGnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l295 lab=FG_x}
C {lab_pin.sym} 3220 1830 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 3180 1800 0 0 {name=l297 lab=strong_n}
C {lab_pin.sym} 3220 1800 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1600 0 0 {name=MFIp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 3620 1630 0 1 {name=l300 lab=off}
C {lab_pin.sym} 3580 1600 0 0 {name=l301 lab=off_n}
C {lab_pin.sym} 3620 1600 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1700 0 0 {name=MFIn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1670 0 1 {name=l303 lab=off}
C {lab_pin.sym} 3620 1730 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 3580 1700 0 0 {name=l305 lab=off_n}
C {lab_pin.sym} 3620 1700 0 1 {name=l306 lab=VSS}
T {FAST-START DRIVER} 0 2150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2450 0 0 {name=MFDp L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 20 2480 0 1 {name=l308 lab=FS}
C {lab_pin.sym} -20 2450 0 0 {name=l309 lab=strong_n}
C {lab_pin.sym} 20 2450 0 1 {name=l310 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2550 0 0 {name=MFDn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l311 lab=FS}
C {lab_pin.sym} 20 2580 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} -20 2550 0 0 {name=l313 lab=off}
C {lab_pin.sym} 20 2550 0 1 {name=l314 lab=VSS}
T {MFDp: FS at VDD: Mfs hard on, 0.14 to 0.6 kohm} 0 2700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2550 0 0 {name=MFTn L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2520 0 1 {name=l315 lab=FS}
C {lab_pin.sym} 220 2580 0 1 {name=l316 lab=weak_gate}
C {lab_pin.sym} 180 2550 0 0 {name=l317 lab=weak}
C {lab_pin.sym} 220 2550 0 1 {name=l318 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2450 0 0 {name=MFTp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2420 0 1 {name=l319 lab=FS}
C {lab_pin.sym} 220 2480 0 1 {name=l320 lab=weak_gate}
C {lab_pin.sym} 180 2450 0 0 {name=l321 lab=weak_n}
C {lab_pin.sym} 220 2450 0 1 {name=l322 lab=VDD}
T {MFTn, MFTp: FS at weak_gate for the rest of the one-shot} 0 2780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2550 0 0 {name=MRW L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l323 lab=weak_gate}
C {lab_pin.sym} 620 2580 0 1 {name=l324 lab=BIAS}
C {lab_pin.sym} 580 2550 0 0 {name=l325 lab=weak_gate}
C {lab_pin.sym} 620 2550 0 1 {name=l326 lab=VSS}
T {MRW: Mfs at a twentieth of its width and 1 uA, sourced at
BIAS: Mfs then has 1.5 to 4.5 kohm, so G keeps following
BIAS with a time constant of 20 to 45 ns while the gain is
only 0.3 to 0.5 dB low} 600 2700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2350 0 0 {name=MRWI L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2320 0 1 {name=l327 lab=weak_feed}
C {lab_pin.sym} 620 2380 0 1 {name=l328 lab=weak_gate}
C {lab_pin.sym} 580 2350 0 0 {name=l329 lab=ICAS}
C {lab_pin.sym} 620 2350 0 1 {name=l330 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MRWS L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2220 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 620 2280 0 1 {name=l332 lab=weak_feed}
C {lab_pin.sym} 580 2250 0 0 {name=l333 lab=pulse_n}
C {lab_pin.sym} 620 2250 0 1 {name=l334 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2550 0 0 {name=MRWP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2520 0 1 {name=l335 lab=weak_gate}
C {lab_pin.sym} 820 2580 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 780 2550 0 0 {name=l337 lab=pulse_n}
C {lab_pin.sym} 820 2550 0 1 {name=l338 lab=VSS}
T {MRWI, MKSI: an eighth of MD in lna_casc, 1 uA, during the
one-shot only} 600 2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2350 0 0 {name=MKSI L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2320 0 1 {name=l339 lab=sink_feed}
C {lab_pin.sym} 1220 2380 0 1 {name=l340 lab=sink_gate}
C {lab_pin.sym} 1180 2350 0 0 {name=l341 lab=ICAS}
C {lab_pin.sym} 1220 2350 0 1 {name=l342 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2250 0 0 {name=MKSS L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 1220 2280 0 1 {name=l344 lab=sink_feed}
C {lab_pin.sym} 1180 2250 0 0 {name=l345 lab=pulse_n}
C {lab_pin.sym} 1220 2250 0 1 {name=l346 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2450 0 0 {name=MKSD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2420 0 1 {name=l347 lab=sink_gate}
C {lab_pin.sym} 1220 2480 0 1 {name=l348 lab=VSS}
C {lab_pin.sym} 1180 2450 0 0 {name=l349 lab=sink_gate}
C {lab_pin.sym} 1220 2450 0 1 {name=l350 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2450 0 0 {name=MKSO L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 1 {name=l351 lab=BIAS}
C {lab_pin.sym} 1420 2480 0 1 {name=l352 lab=VSS}
C {lab_pin.sym} 1380 2450 0 0 {name=l353 lab=sink_gate}
C {lab_pin.sym} 1420 2450 0 1 {name=l354 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2550 0 0 {name=MKSP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2520 0 1 {name=l355 lab=sink_gate}
C {lab_pin.sym} 1220 2580 0 1 {name=l356 lab=VSS}
C {lab_pin.sym} 1180 2550 0 0 {name=l357 lab=pulse_n}
C {lab_pin.sym} 1220 2550 0 1 {name=l358 lab=VSS}
T {MKSD, MKSO: take the replica current back out of BIAS; a few
percent of mismatch leaves about 0.02 % of the DAC current} 1200 2700 0 0 0.25 0.25 {}
