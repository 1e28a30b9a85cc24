v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=IU}
C {iopin.sym} -400 -230 0 0 {name=p5 lab=ICAS}
C {opin.sym} -400 -200 0 0 {name=p6 lab=READY}
T {CORE} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPA L=8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=VA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {lvt, 128 um2 at W/L 2: 0.5 % branch sigma, the largest share of the code spread; VG stays 0.39 V above TAIL at ss and -40 C} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=MPB L=8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=VB}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 20 -210 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=VDD}
T {8 uA a branch, as MPA} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPO L=8 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=VDD}
T {copy into the NMOS mirror, sized as MPA} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=VG}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l16 lab=VDD}
T {gate line to VDD at EN low} 60 40 0 0 0.2 0.2 {}
T {no capacitor on VG: the gates of MPA, MPB and MPO set the dominant pole against the one that QB puts on VB} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 320 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VA}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=VSS}
T {unit emitter} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 440 0 0 {name=QB model=pnp_05v5_W3p40L3p40 m=24 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l22 lab=E2}
C {lab_pin.sym} -20 440 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=VSS}
T {24 units, so 82 mV of delta-Vbe at 27 C: a millivolt of amplifier offset moves the current by 1.1 % against 1.7 % with eight} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R1A W=1 L=598 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l25 lab=VA}
C {lab_pin.sym} 0 590 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l27 lab=VSS}
T {Vbe / R1, 195 kohm} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 680 0 0 {name=R1B W=1 L=568 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 650 0 1 {name=l28 lab=VB}
C {lab_pin.sym} 0 710 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -20 680 0 0 {name=l30 lab=VSS}
T {5 % short of R1A: with the diodes off VB sits below VA, so the loop always climbs. At 2 % the MPA to MPB mismatch could cancel it at -40 C and hold the loop at half current with the start-up released} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R0 W=1 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l31 lab=VB}
C {lab_pin.sym} 0 830 0 1 {name=l32 lab=E2}
C {lab_pin.sym} -20 800 0 0 {name=l33 lab=VSS}
T {R1 / R0 is about 10, so the current is flat over temperature (within 0.1 % from -40 to 85 C at ss) and the trim code moves only with the resistor corner} 40 780 0 0 0.2 0.2 {}
T {AMPLIFIER} 800 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MNA L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l34 lab=LD}
C {lab_pin.sym} 780 -300 0 0 {name=l35 lab=VB}
C {lab_pin.sym} 820 -270 0 1 {name=l36 lab=TAIL}
C {lab_pin.sym} 820 -300 0 1 {name=l37 lab=VSS}
T {lvt pair, 64 um2 for 0.7 mV sigma: Vbe is 0.83 V at -40 C, too low for nfet_01v8 at 1.62 V} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -180 0 0 {name=MNB L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -210 0 1 {name=l38 lab=VG}
C {lab_pin.sym} 780 -180 0 0 {name=l39 lab=VA}
C {lab_pin.sym} 820 -150 0 1 {name=l40 lab=TAIL}
C {lab_pin.sym} 820 -180 0 1 {name=l41 lab=VSS}
T {VA on the output side} 860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=MPL1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l42 lab=LD}
C {lab_pin.sym} 780 -60 0 0 {name=l43 lab=LD}
C {lab_pin.sym} 820 -90 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l45 lab=VDD}
T {half the W/L of MPA at half its current, so LD sits at VG; 16 um2 adds 0.9 mV sigma at the input} 860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=MPL2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l46 lab=VG}
C {lab_pin.sym} 780 60 0 0 {name=l47 lab=LD}
C {lab_pin.sym} 820 30 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=MNT L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l50 lab=TAIL}
C {lab_pin.sym} 780 180 0 0 {name=l51 lab=G}
C {lab_pin.sym} 820 210 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=l53 lab=VSS}
T {tail from the output mirror, 8 uA for loop bandwidth} 860 160 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 1600 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=RC W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l54 lab=TOP}
C {lab_pin.sym} 1600 -270 0 1 {name=l55 lab=G}
C {lab_pin.sym} 1580 -300 0 0 {name=l56 lab=VSS}
T {drop of about 35 mV puts the lvt cascode gates just above the nfet_01v8 mirror gates} 1640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -180 0 0 {name=MNIC L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 1 {name=l57 lab=G}
C {lab_pin.sym} 1580 -180 0 0 {name=l58 lab=TOP}
C {lab_pin.sym} 1620 -150 0 1 {name=l59 lab=M1}
C {lab_pin.sym} 1620 -180 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MNI L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l61 lab=M1}
C {lab_pin.sym} 1580 -60 0 0 {name=l62 lab=G}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 -60 0 1 {name=l64 lab=VSS}
T {nfet_01v8 mirror of 32 um2 units, 0.8 % sigma against 1.2 % in lvt; the lvt cascodes keep the headroom, as IU can sit at 0.3 V at ss, -40 C and 1.62 V. MNU runs close to the edge of saturation, so the cascodes are 8 um2 to keep their Vgs mismatch out of IU} 1660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 0 {name=MNUC L=1 W=8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l65 lab=IU}
C {lab_pin.sym} 1580 60 0 0 {name=l66 lab=TOP}
C {lab_pin.sym} 1620 90 0 1 {name=l67 lab=MU}
C {lab_pin.sym} 1620 60 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=MNU L=4 W=8 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 150 0 1 {name=l69 lab=MU}
C {lab_pin.sym} 1580 180 0 0 {name=l70 lab=G}
C {lab_pin.sym} 1620 210 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 180 0 1 {name=l72 lab=VSS}
T {eight units, 64 uA into the DAC diode} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MNCC L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l73 lab=ICAS}
C {lab_pin.sym} 1580 300 0 0 {name=l74 lab=TOP}
C {lab_pin.sym} 1620 330 0 1 {name=l75 lab=MC}
C {lab_pin.sym} 1620 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MNC L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l77 lab=MC}
C {lab_pin.sym} 1580 420 0 0 {name=l78 lab=G}
C {lab_pin.sym} 1620 450 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 420 0 1 {name=l80 lab=VSS}
T {one unit, 8 uA} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 540 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l81 lab=TOP}
C {lab_pin.sym} 1580 540 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1620 570 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 540 0 1 {name=l84 lab=VSS}
T {mirror off at EN low} 1660 520 0 0 0.2 0.2 {}
T {START-UP} 2400 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MPW L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l85 lab=S}
C {lab_pin.sym} 2380 -300 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2420 -330 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2420 -300 0 1 {name=l88 lab=VDD}
T {weak pull-up, well under a microampere} 2460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -180 0 0 {name=MS L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -210 0 1 {name=l89 lab=SV}
C {lab_pin.sym} 2380 -180 0 0 {name=l90 lab=G}
C {lab_pin.sym} 2420 -150 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 -180 0 1 {name=l92 lab=VSS}
T {pulls S low once the mirror carries current} 2460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -660 0 0 {name=MSV L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -690 0 1 {name=l93 lab=S}
C {lab_pin.sym} 2380 -660 0 0 {name=l94 lab=VA}
C {lab_pin.sym} 2420 -630 0 1 {name=l95 lab=SV}
C {lab_pin.sym} 2420 -660 0 1 {name=l96 lab=VSS}
T {and only once VA is near Vbe: with the diodes off, the amplifier inputs sit near 0.3 V and it can rest there; lvt, so it conducts well below the final VA at ss and -40 C, where as nfet_01v8 it let a second operating point stand with VA at 0.64 V and the start-up half on} 2460 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -60 0 0 {name=MSH L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l97 lab=SW}
C {lab_pin.sym} 2380 -60 0 0 {name=l98 lab=R1}
C {lab_pin.sym} 2420 -90 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2420 -60 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 60 0 0 {name=MPST L=2 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l101 lab=VG}
C {lab_pin.sym} 2380 60 0 0 {name=l102 lab=VG}
C {lab_pin.sym} 2420 30 0 1 {name=l103 lab=SW}
C {lab_pin.sym} 2420 60 0 1 {name=l104 lab=VDD}
T {while S is high, MPST and RST hold VG near its final level: MPST has six times the W/L of MPA at about six times its current} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 180 0 0 {name=RST W=1 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 150 0 1 {name=l105 lab=VG}
C {lab_pin.sym} 2400 210 0 1 {name=l106 lab=Q}
C {lab_pin.sym} 2380 180 0 0 {name=l107 lab=VSS}
T {16 kohm, about 45 uA in MPST during the start only} 2440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MSA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l108 lab=Q}
C {lab_pin.sym} 2380 300 0 0 {name=l109 lab=SB}
C {lab_pin.sym} 2420 330 0 1 {name=l110 lab=Q2}
C {lab_pin.sym} 2420 300 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 420 0 0 {name=MSE L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 390 0 1 {name=l112 lab=Q2}
C {lab_pin.sym} 2380 420 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 2420 450 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 2420 420 0 1 {name=l115 lab=VSS}
T {in series, so S high at EN low draws nothing} 2460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 540 0 0 {name=MPJ L=4 W=8 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l157 lab=TOP}
C {lab_pin.sym} 2380 540 0 0 {name=l158 lab=VG}
C {lab_pin.sym} 2420 510 0 1 {name=l159 lab=SW}
C {lab_pin.sym} 2420 540 0 1 {name=l160 lab=VDD}
T {three more at the W/L of MPO during the start only, so the 3 pF of output mirror gates charge four times faster} 2460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=MSBP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l161 lab=SB}
C {lab_pin.sym} 2380 780 0 0 {name=l162 lab=R1}
C {lab_pin.sym} 2420 750 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2420 780 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l165 lab=SB}
C {lab_pin.sym} 2380 900 0 0 {name=l166 lab=R1}
C {lab_pin.sym} 2420 930 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l168 lab=VSS}
T {MSA takes R1 inverted at full swing. Driven from S it sat half on with S near 0.9 V at ss and 85 C, and MPST then held VG high against the amplifier} 2460 860 0 0 0.2 0.2 {}
T {L = 0.5 keeps the off current that reaches VG and TOP through SW after the start small at ff and 85 C} 2460 -80 0 0 0.2 0.2 {}
T {READY} 3200 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MR1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 1 {name=l116 lab=R1}
C {lab_pin.sym} 3180 -300 0 0 {name=l117 lab=S}
C {lab_pin.sym} 3220 -330 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 3220 -300 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -180 0 0 {name=MR1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -210 0 1 {name=l120 lab=R1}
C {lab_pin.sym} 3180 -180 0 0 {name=l121 lab=S}
C {lab_pin.sym} 3220 -150 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 3220 -180 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 -60 0 0 {name=RD W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -90 0 1 {name=l124 lab=R1}
C {lab_pin.sym} 3200 -30 0 1 {name=l125 lab=RC}
C {lab_pin.sym} 3180 -60 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 60 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 30 0 1 {name=l127 lab=RC}
C {lab_pin.sym} 3200 90 0 1 {name=l128 lab=VSS}
T {56 kohm and 0.2 pF delay the flag a few ns past the release; the one-shot that READY starts outlasts the settling of IU} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 180 0 0 {name=MRC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 150 0 1 {name=l129 lab=RC}
C {lab_pin.sym} 3180 180 0 0 {name=l130 lab=ENB}
C {lab_pin.sym} 3220 210 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3220 180 0 1 {name=l132 lab=VSS}
T {delay reset at EN low} 3260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MR2P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l133 lab=R2}
C {lab_pin.sym} 3180 300 0 0 {name=l134 lab=RC}
C {lab_pin.sym} 3220 270 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 3220 300 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 420 0 0 {name=MR2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 390 0 1 {name=l137 lab=R2}
C {lab_pin.sym} 3180 420 0 0 {name=l138 lab=RC}
C {lab_pin.sym} 3220 450 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3220 420 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 540 0 0 {name=MR3P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l141 lab=READY}
C {lab_pin.sym} 3180 540 0 0 {name=l142 lab=R2}
C {lab_pin.sym} 3220 510 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 3220 540 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 660 0 0 {name=MR3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 630 0 1 {name=l145 lab=READY}
C {lab_pin.sym} 3180 660 0 0 {name=l146 lab=R2}
C {lab_pin.sym} 3220 690 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3220 660 0 1 {name=l148 lab=VSS}
T {ENABLE} 4000 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -300 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -270 0 1 {name=l149 lab=ENB}
C {lab_pin.sym} 3980 -300 0 0 {name=l150 lab=EN}
C {lab_pin.sym} 4020 -330 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 4020 -300 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -180 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -210 0 1 {name=l153 lab=ENB}
C {lab_pin.sym} 3980 -180 0 0 {name=l154 lab=EN}
C {lab_pin.sym} 4020 -150 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 4020 -180 0 1 {name=l156 lab=VSS}
