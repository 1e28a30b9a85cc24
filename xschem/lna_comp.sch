v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS in the gates has L = 0.25, because the kit pfet at L = 0.15 leaks about 80 nA/um at ff and 85 C.} -400 -120 0 0 0.3 0.3 {}
T {OUT is decided within a few ns of CLK rising and is held by the output latch through CLK low until the next rise, so the search samples it as LATCH falls.} -400 -80 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=SNS_EN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=SNS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IREF}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RR1 W=6 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=replica_top}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=SNS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {units of 1.2 kohm, 125 um2 each: Rs1 is two in parallel and Rs2 four in series, so Rs2 / Rs1 = 8 matches 0.8 mA of sense current against 100 uA, with 0.2 % ratio sigma} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RR2 W=6 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l4 lab=replica_top}
C {lab_pin.sym} 0 130 0 1 {name=l5 lab=SNS}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RF1 W=6 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=reference_top}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=reference_1}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=RF2 W=6 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l10 lab=reference_1}
C {lab_pin.sym} 200 130 0 1 {name=l11 lab=reference_2}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RF3 W=6 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l13 lab=reference_2}
C {lab_pin.sym} 200 230 0 1 {name=l14 lab=reference_3}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RF4 W=6 L=21.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l16 lab=reference_3}
C {lab_pin.sym} 200 330 0 1 {name=l17 lab=IREF}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RGR W=0.35 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l25 lab=SNS}
C {lab_pin.sym} 400 230 0 1 {name=l26 lab=gate_replica}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=VSS}
T {3.1 kohm plus Rs1 here against 3.7 kohm to the IREF pin, which its capacitance holds still, so both inputs settle alike in 10 ns. At 7.4 kohm behind two more units the replica input still lacked 11 % of a DAC step at the next compare (ss_cold).} 460 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RGF W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l28 lab=IREF}
C {lab_pin.sym} 400 330 0 1 {name=l29 lab=gate_reference}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CGR model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 600 30 0 1 {name=l32 lab=gate_replica}
T {2 pF, 10 ns with the resistors: at 0.5 pF the clock kick (200 mV common mode) met the soft SNS node and the stiff IREF pin unequally and turned a 1 % input around at ss with res low} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CGF model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 800 30 0 1 {name=l34 lab=gate_reference}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MSR L=0.25 W=20 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=replica_top}
C {lab_pin.sym} 20 470 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l37 lab=sense_off}
C {lab_pin.sym} 20 500 0 1 {name=l38 lab=VDD}
T {at the VDD end, so the gate sees the whole supply; Rs1 gets eight times the width of Rs2 for one Vds, and L = 0.25 keeps the leakage low at EN low} 60 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MSF L=0.25 W=20 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l39 lab=reference_top}
C {lab_pin.sym} 220 470 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l41 lab=sense_off}
C {lab_pin.sym} 220 500 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MSEp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l43 lab=sense_off}
C {lab_pin.sym} 420 470 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l45 lab=SNS_EN}
C {lab_pin.sym} 420 500 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSEn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l47 lab=sense_off}
C {lab_pin.sym} 420 630 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l49 lab=SNS_EN}
C {lab_pin.sym} 420 600 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MCBp L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l51 lab=clock_n}
C {lab_pin.sym} 1220 1370 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l53 lab=CLK}
C {lab_pin.sym} 1220 1400 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MCBn L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l55 lab=clock_n}
C {lab_pin.sym} 1220 1530 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1180 1500 0 0 {name=l57 lab=CLK}
C {lab_pin.sym} 1220 1500 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MCKp L=0.25 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 1 {name=l59 lab=clock}
C {lab_pin.sym} 1420 1370 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1380 1400 0 0 {name=l61 lab=clock_n}
C {lab_pin.sym} 1420 1400 0 1 {name=l62 lab=VDD}
T {drives the tail, resets and kickback dummies} 1460 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MCKn L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l63 lab=clock}
C {lab_pin.sym} 1420 1530 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1380 1500 0 0 {name=l65 lab=clock_n}
C {lab_pin.sym} 1420 1500 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MKR L=1 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l67 lab=clock}
C {lab_pin.sym} 620 1530 0 1 {name=l68 lab=clock}
C {lab_pin.sym} 580 1500 0 0 {name=l69 lab=gate_replica}
C {lab_pin.sym} 620 1500 0 1 {name=l70 lab=VSS}
T {channel charge returned to the gate as the pair turns on. Sized as the pair: at W = 32 the net clock kick reached the IREF pin and moved every later compare by 0.15 code.} 660 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MKF L=1 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l71 lab=clock}
C {lab_pin.sym} 920 1530 0 1 {name=l72 lab=clock}
C {lab_pin.sym} 880 1500 0 0 {name=l73 lab=gate_reference}
C {lab_pin.sym} 920 1500 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MT L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 20 1330 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l77 lab=clock}
C {lab_pin.sym} 20 1300 0 1 {name=l78 lab=VSS}
T {tail} 60 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MIR L=1 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=drain_r}
C {lab_pin.sym} 20 1230 0 1 {name=l80 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=gate_replica}
C {lab_pin.sym} 20 1200 0 1 {name=l82 lab=VSS}
T {48 um2 pair, 0.7 mV sigma} 60 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MIF L=1 W=48 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l83 lab=drain_f}
C {lab_pin.sym} 320 1230 0 1 {name=l84 lab=tail}
C {lab_pin.sym} 280 1200 0 0 {name=l85 lab=gate_reference}
C {lab_pin.sym} 320 1200 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNR L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l87 lab=out_r}
C {lab_pin.sym} 20 1130 0 1 {name=l88 lab=drain_r}
C {lab_pin.sym} -20 1100 0 0 {name=l89 lab=out_f}
C {lab_pin.sym} 20 1100 0 1 {name=l90 lab=VSS}
T {latch sized for 1.2 mV total sigma} 60 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MNF L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l91 lab=out_f}
C {lab_pin.sym} 320 1130 0 1 {name=l92 lab=drain_f}
C {lab_pin.sym} 280 1100 0 0 {name=l93 lab=out_r}
C {lab_pin.sym} 320 1100 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPR L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l95 lab=out_r}
C {lab_pin.sym} 20 970 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=out_f}
C {lab_pin.sym} 20 1000 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPF L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l99 lab=out_f}
C {lab_pin.sym} 320 970 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l101 lab=out_r}
C {lab_pin.sym} 320 1000 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MCR L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l103 lab=out_r}
C {lab_pin.sym} 620 970 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l105 lab=clock}
C {lab_pin.sym} 620 1000 0 1 {name=l106 lab=VDD}
T {reset while clock low} 660 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MCF L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l107 lab=out_f}
C {lab_pin.sym} 820 970 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l109 lab=clock}
C {lab_pin.sym} 820 1000 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MDR L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l111 lab=drain_r}
C {lab_pin.sym} 620 1170 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l113 lab=clock}
C {lab_pin.sym} 620 1200 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MDF L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l115 lab=drain_f}
C {lab_pin.sym} 820 1170 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l117 lab=clock}
C {lab_pin.sym} 820 1200 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MTP L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 620 1270 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l121 lab=clock}
C {lab_pin.sym} 620 1300 0 1 {name=l122 lab=VDD}
T {tail to VDD in reset, so the pair is off and no slow charge creeps onto the gates} 660 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MLFp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l123 lab=set_f}
C {lab_pin.sym} 1220 870 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l125 lab=out_f}
C {lab_pin.sym} 1220 900 0 1 {name=l126 lab=VDD}
T {equal loads, whatever the held state} 1260 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MLFn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l127 lab=set_f}
C {lab_pin.sym} 1220 1030 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l129 lab=out_f}
C {lab_pin.sym} 1220 1000 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MLRp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l131 lab=set_r}
C {lab_pin.sym} 1420 870 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l133 lab=out_r}
C {lab_pin.sym} 1420 900 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MLRn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l135 lab=set_r}
C {lab_pin.sym} 1420 1030 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l137 lab=out_r}
C {lab_pin.sym} 1420 1000 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MQSpa L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l139 lab=QS_x}
C {lab_pin.sym} 1620 870 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l141 lab=set_r}
C {lab_pin.sym} 1620 900 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MQSpb L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l143 lab=hold}
C {lab_pin.sym} 1620 970 0 1 {name=l144 lab=QS_x}
C {lab_pin.sym} 1580 1000 0 0 {name=l145 lab=hold_n}
C {lab_pin.sym} 1620 1000 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MQSna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l147 lab=hold}
C {lab_pin.sym} 1620 1130 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1580 1100 0 0 {name=l149 lab=set_r}
C {lab_pin.sym} 1620 1100 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MQSnb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l151 lab=hold}
C {lab_pin.sym} 1820 1130 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=l153 lab=hold_n}
C {lab_pin.sym} 1820 1100 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MQRpa L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 1 {name=l155 lab=QR_x}
C {lab_pin.sym} 1620 1270 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l157 lab=set_f}
C {lab_pin.sym} 1620 1300 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MQRpb L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l159 lab=hold_n}
C {lab_pin.sym} 1620 1370 0 1 {name=l160 lab=QR_x}
C {lab_pin.sym} 1580 1400 0 0 {name=l161 lab=hold}
C {lab_pin.sym} 1620 1400 0 1 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MQRna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l163 lab=hold_n}
C {lab_pin.sym} 1620 1530 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1580 1500 0 0 {name=l165 lab=set_f}
C {lab_pin.sym} 1620 1500 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MQRnb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l167 lab=hold_n}
C {lab_pin.sym} 1820 1530 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 1780 1500 0 0 {name=l169 lab=hold}
C {lab_pin.sym} 1820 1500 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MO1p L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l171 lab=buffer_n}
C {lab_pin.sym} 2020 870 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l173 lab=hold}
C {lab_pin.sym} 2020 900 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MO1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l175 lab=buffer_n}
C {lab_pin.sym} 2020 1030 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l177 lab=hold}
C {lab_pin.sym} 2020 1000 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=MO2p L=0.25 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l179 lab=OUT}
C {lab_pin.sym} 2220 870 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 2180 900 0 0 {name=l181 lab=buffer_n}
C {lab_pin.sym} 2220 900 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MO2n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l183 lab=OUT}
C {lab_pin.sym} 2220 1030 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 2180 1000 0 0 {name=l185 lab=buffer_n}
C {lab_pin.sym} 2220 1000 0 1 {name=l186 lab=VSS}
