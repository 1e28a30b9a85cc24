v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -350 0 0 {name=p2 lab=RFIN}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=G}
C {iopin.sym} -300 -290 0 0 {name=p4 lab=BIAS}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=ENB}
T {COUPLING} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Cc model=cap_mim_m3_1 W=38.8 L=38.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=G}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=RFIN}
T {12 pF: 15 ohm at 900 MHz, a tenth of the
loop reactance; four plates for the layout,
bottom plates on the pad side} 40 -120 0 0 0.2 0.2 {}
C {capa.sym} 0 50 0 0 {name=Cw value=25f}
C {lab_pin.sym} 0 20 0 1 {name=l3 lab=G}
C {lab_pin.sym} 0 80 0 1 {name=l4 lab=VSS}
T {wire estimate: G runs about 120 um
from the Cc plates to the M1 fingers} 40 30 0 0 0.2 0.2 {}
C {capa.sym} 200 50 0 0 {name=Cbp value=100f}
C {lab_pin.sym} 200 20 0 1 {name=l16 lab=RFIN}
C {lab_pin.sym} 200 80 0 1 {name=l17 lab=VSS}
T {estimate until lna_feed is drawn: Cc's bottom
plates to substrate, four 38.8 um squares of met3
at Magic's 12.37 aF/um2 and 40.99 aF/um} 240 30 0 0 0.2 0.2 {}
T {BIAS FEED} 400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=Rb W=0.35 L=9.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l5 lab=BIAS}
C {lab_pin.sym} 400 -70 0 1 {name=l6 lab=G}
C {lab_pin.sym} 380 -100 0 0 {name=l7 lab=VSS}
T {10 kohm: its noise current adds 0.06 to the
noise factor, and it sets the 130 ns settle
that the fast start bypasses} 440 -120 0 0 0.2 0.2 {}
T {POWER-DOWN} 800 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Mpg L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l8 lab=G}
C {lab_pin.sym} 780 -100 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 820 -100 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 -70 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=Mpb L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l12 lab=BIAS}
C {lab_pin.sym} 780 50 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 820 50 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l15 lab=VSS}
T {small pull-downs: they only hold M1 and the
mirror off, and add under 3 fF to G} 860 -20 0 0 0.2 0.2 {}
