v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE PAIR} 0 -420 0 0 0.4 0.4 {}
T {BIAS MIRROR, 1:10 TO M1} 700 -420 0 0 0.4 0.4 {}
T {BOOST UNITS} 1500 -420 0 0 0.4 0.4 {}
T {SENSE COPY} 2300 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -350 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=S1}
C {iopin.sym} -300 -290 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -300 -230 0 0 {name=p6 lab=BIAS}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=SNS}
C {ipin.sym} -300 -170 0 0 {name=p8 lab=FS}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=BOOST}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M2 L=0.15 W=300 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 120 -200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -170 0 1 {name=l4 lab=D1}
T {minimum L for the cascode; 300 um is enough
for gm, and more only loads node D1} 160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=0.35 W=550 nf=110 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=S1}
T {2.0 mA at gm/ID near 13, Cgs about 0.9 pF;
L = 0.35 um, not 0.5 um, keeps fT high enough
for the noise figure at ss and 85 C, and the
gate area (190 um2) still gives 1.1 % mirror sigma} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=Cex model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 100 230 0 1 {name=l10 lab=G}
T {0.13 pF beside Cgs, bottom plate on G: it lowers
the input Q so that S11 holds over the band; the kit's
models have no induced gate noise, so each 0.1 pF
costs about 0.3 dB of NF at ss, 85 C, 1000 MHz, and
the 4.0 dB NF row fails above about 0.18 pF} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=Rsn W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l82 lab=S1}
C {lab_pin.sym} 400 230 0 1 {name=l83 lab=SN}
C {lab_pin.sym} 380 200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=Csn model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l85 lab=SN}
C {lab_pin.sym} 400 350 0 1 {name=l86 lab=VSS}
T {snubber: above the resonance of Ls with what
loads S1 the source looks capacitive and Re(Zin)
goes below 0 on the extracted core; 96 ohm with
0.3 pF damp it, and more C only adds noise} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mrc L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l11 lab=BIAS}
C {lab_pin.sym} 780 -200 0 0 {name=l12 lab=VCAS}
C {lab_pin.sym} 820 -200 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l14 lab=DR}
T {M2 / 10, so Mr sits at M1's Vds} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mr L=0.35 W=55 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=DR}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=BIAS}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=S1}
T {M1 / 10, same 5 um fingers; the sources of Mr, Ms
and the boost units meet S1 only at M1's centroid,
so the coil's DC drop is common to M1 and the mirror} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=Mb1 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l22 lab=BIAS}
C {lab_pin.sym} 1480 -300 0 0 {name=l23 lab=BOOST}
C {lab_pin.sym} 1520 -300 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1520 -270 0 1 {name=l25 lab=DB1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mbc1 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l26 lab=DB1}
C {lab_pin.sym} 1480 -200 0 0 {name=l27 lab=VCAS}
C {lab_pin.sym} 1520 -200 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1520 -170 0 1 {name=l29 lab=NB1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mb1r L=0.35 W=55 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l30 lab=NB1}
C {lab_pin.sym} 1480 0 0 0 {name=l31 lab=BIAS}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=Mb2 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l37 lab=BIAS}
C {lab_pin.sym} 1680 -300 0 0 {name=l38 lab=BOOST}
C {lab_pin.sym} 1720 -300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1720 -270 0 1 {name=l40 lab=DB2}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=Mbc2 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l41 lab=DB2}
C {lab_pin.sym} 1680 -200 0 0 {name=l42 lab=VCAS}
C {lab_pin.sym} 1720 -200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1720 -170 0 1 {name=l44 lab=NB2}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mb2r L=0.35 W=55 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l45 lab=NB2}
C {lab_pin.sym} 1680 0 0 0 {name=l46 lab=BIAS}
C {lab_pin.sym} 1720 0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1720 30 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=Mb3 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l52 lab=BIAS}
C {lab_pin.sym} 1880 -300 0 0 {name=l53 lab=BOOST}
C {lab_pin.sym} 1920 -300 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1920 -270 0 1 {name=l55 lab=DB3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mbc3 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l56 lab=DB3}
C {lab_pin.sym} 1880 -200 0 0 {name=l57 lab=VCAS}
C {lab_pin.sym} 1920 -200 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1920 -170 0 1 {name=l59 lab=NB3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=Mb3r L=0.35 W=55 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l60 lab=NB3}
C {lab_pin.sym} 1880 0 0 0 {name=l61 lab=BIAS}
C {lab_pin.sym} 1920 0 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1920 30 0 1 {name=l63 lab=VSS}
T {three more Mr units while BOOST is high, so the
x4 DAC current leaves BIAS near the final Vgs;
the 10 um switches drop about 20 mV at 200 uA;
sources on VSS, because they conduct only while
waking and their capacitance on S1 lowered Re(Zin)} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=Msc L=0.15 W=30 nf=6 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l67 lab=SNS}
C {lab_pin.sym} 2280 -200 0 0 {name=l68 lab=VCAS}
C {lab_pin.sym} 2320 -200 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2320 -170 0 1 {name=l70 lab=DS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=Ms L=0.35 W=55 nf=11 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l71 lab=DS}
C {lab_pin.sym} 2280 0 0 0 {name=l72 lab=BIAS}
C {lab_pin.sym} 2320 0 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2320 30 0 1 {name=l74 lab=S1}
T {four units of Mr's size for the trim, M1 / 2.5 together, carried
only while the sense switch is closed: one unit
left 1.2 to 1.5 % sigma against M1, four leave 0.7 to 0.8 %} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=Mfs L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l78 lab=BIAS}
C {lab_pin.sym} 380 -300 0 0 {name=l79 lab=FS}
C {lab_pin.sym} 420 -300 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 420 -270 0 1 {name=l81 lab=G}
T {fast-start switch across Rb: lvt, because with its source at BIAS
nfet_01v8 is in subthreshold at ss, -40 C (3.4 kohm);
lvt gives 0.14 to 0.6 kohm with FS at VDD} 460 -320 0 0 0.2 0.2 {}
