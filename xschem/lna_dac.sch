v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS in the gates has L = 0.25, because the kit pfet at L = 0.15 leaks about 80 nA/um at ff and 85 C.} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IU}
C {ipin.sym} -400 120 0 0 {name=p4 lab=D0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=D1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=D2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=D3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=D4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=HALF}
C {ipin.sym} -400 360 0 0 {name=p10 lab=BOOST}
C {ipin.sym} -400 400 0 0 {name=p11 lab=EN}
C {iopin.sym} -400 440 0 0 {name=p12 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD L=1 W=0.5 nf=1 mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ndiode}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IU}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode, 64 uA from the reference: 20 um2 against the 64 um2 of the cells at code 16. The units stay at 0.5 x 1 um: at twice their area the code sigma fell by only 4 %, since lna_ref sets most of it, and at 2.2 times the heavier IU line put the wake 40 ns later at ss_cold.} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MDS L=0.18 W=2 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=IU}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=ndiode}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VDD}
T {always on, so the diode sees the cells' switch drop} 60 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPU L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=IU}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
T {gate line to VDD at EN low} 60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MENp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MENn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 620 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MD0p L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=db0}
C {lab_pin.sym} 820 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=D0}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MD0n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=db0}
C {lab_pin.sym} 820 130 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=l27 lab=D0}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MD1p L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=db1}
C {lab_pin.sym} 1020 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=D1}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MD1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l33 lab=db1}
C {lab_pin.sym} 1020 130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 1020 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MD2p L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=db2}
C {lab_pin.sym} 1220 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=D2}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MD2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=db2}
C {lab_pin.sym} 1220 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 100 0 0 {name=l43 lab=D2}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MD3p L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l45 lab=db3}
C {lab_pin.sym} 1420 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l47 lab=D3}
C {lab_pin.sym} 1420 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MD3n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l49 lab=db3}
C {lab_pin.sym} 1420 130 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l51 lab=D3}
C {lab_pin.sym} 1420 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MD4p L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l53 lab=db4}
C {lab_pin.sym} 1620 -30 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l55 lab=D4}
C {lab_pin.sym} 1620 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MD4n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l57 lab=db4}
C {lab_pin.sym} 1620 130 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1580 100 0 0 {name=l59 lab=D4}
C {lab_pin.sym} 1620 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MHp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=hb}
C {lab_pin.sym} 1820 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=HALF}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MHn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l65 lab=hb}
C {lab_pin.sym} 1820 130 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1780 100 0 0 {name=l67 lab=HALF}
C {lab_pin.sym} 1820 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MBp L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l69 lab=bb}
C {lab_pin.sym} 2020 -30 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l71 lab=BOOST}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MBn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l73 lab=bb}
C {lab_pin.sym} 2020 130 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l75 lab=BOOST}
C {lab_pin.sym} 2020 100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MBD0pa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l77 lab=bd0}
C {lab_pin.sym} 2220 -30 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l79 lab=D0}
C {lab_pin.sym} 2220 0 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MBD0pb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l81 lab=bd0}
C {lab_pin.sym} 2420 -30 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l83 lab=BOOST}
C {lab_pin.sym} 2420 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MBD0na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l85 lab=bd0}
C {lab_pin.sym} 2220 130 0 1 {name=l86 lab=BD0_x}
C {lab_pin.sym} 2180 100 0 0 {name=l87 lab=D0}
C {lab_pin.sym} 2220 100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MBD0nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l89 lab=BD0_x}
C {lab_pin.sym} 2220 230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2180 200 0 0 {name=l91 lab=BOOST}
C {lab_pin.sym} 2220 200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MBD1pa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l93 lab=bd1}
C {lab_pin.sym} 2620 -30 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l95 lab=D1}
C {lab_pin.sym} 2620 0 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MBD1pb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l97 lab=bd1}
C {lab_pin.sym} 2820 -30 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l99 lab=BOOST}
C {lab_pin.sym} 2820 0 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MBD1na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l101 lab=bd1}
C {lab_pin.sym} 2620 130 0 1 {name=l102 lab=BD1_x}
C {lab_pin.sym} 2580 100 0 0 {name=l103 lab=D1}
C {lab_pin.sym} 2620 100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MBD1nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l105 lab=BD1_x}
C {lab_pin.sym} 2620 230 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2580 200 0 0 {name=l107 lab=BOOST}
C {lab_pin.sym} 2620 200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MBD2pa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l109 lab=bd2}
C {lab_pin.sym} 3020 -30 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l111 lab=D2}
C {lab_pin.sym} 3020 0 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MBD2pb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l113 lab=bd2}
C {lab_pin.sym} 3220 -30 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l115 lab=BOOST}
C {lab_pin.sym} 3220 0 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MBD2na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l117 lab=bd2}
C {lab_pin.sym} 3020 130 0 1 {name=l118 lab=BD2_x}
C {lab_pin.sym} 2980 100 0 0 {name=l119 lab=D2}
C {lab_pin.sym} 3020 100 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MBD2nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l121 lab=BD2_x}
C {lab_pin.sym} 3020 230 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2980 200 0 0 {name=l123 lab=BOOST}
C {lab_pin.sym} 3020 200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MBD3pa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l125 lab=bd3}
C {lab_pin.sym} 3420 -30 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=l127 lab=D3}
C {lab_pin.sym} 3420 0 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MBD3pb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l129 lab=bd3}
C {lab_pin.sym} 3620 -30 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l131 lab=BOOST}
C {lab_pin.sym} 3620 0 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MBD3na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l133 lab=bd3}
C {lab_pin.sym} 3420 130 0 1 {name=l134 lab=BD3_x}
C {lab_pin.sym} 3380 100 0 0 {name=l135 lab=D3}
C {lab_pin.sym} 3420 100 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MBD3nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l137 lab=BD3_x}
C {lab_pin.sym} 3420 230 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 3380 200 0 0 {name=l139 lab=BOOST}
C {lab_pin.sym} 3420 200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MBD4pa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 30 0 1 {name=l141 lab=bd4}
C {lab_pin.sym} 3820 -30 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=l143 lab=D4}
C {lab_pin.sym} 3820 0 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MBD4pb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l145 lab=bd4}
C {lab_pin.sym} 4020 -30 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l147 lab=BOOST}
C {lab_pin.sym} 4020 0 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MBD4na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l149 lab=bd4}
C {lab_pin.sym} 3820 130 0 1 {name=l150 lab=BD4_x}
C {lab_pin.sym} 3780 100 0 0 {name=l151 lab=D4}
C {lab_pin.sym} 3820 100 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MBD4nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l153 lab=BD4_x}
C {lab_pin.sym} 3820 230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 3780 200 0 0 {name=l155 lab=BOOST}
C {lab_pin.sym} 3820 200 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MBHpa L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l157 lab=bh}
C {lab_pin.sym} 4220 -30 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l159 lab=HALF}
C {lab_pin.sym} 4220 0 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MBHpb L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 30 0 1 {name=l161 lab=bh}
C {lab_pin.sym} 4420 -30 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 4380 0 0 0 {name=l163 lab=BOOST}
C {lab_pin.sym} 4420 0 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=MBHna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l165 lab=bh}
C {lab_pin.sym} 4220 130 0 1 {name=l166 lab=BH_x}
C {lab_pin.sym} 4180 100 0 0 {name=l167 lab=HALF}
C {lab_pin.sym} 4220 100 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MBHnb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l169 lab=BH_x}
C {lab_pin.sym} 4220 230 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 4180 200 0 0 {name=l171 lab=BOOST}
C {lab_pin.sym} 4220 200 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MF L=1 W=0.5 nf=1 mult=94
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l173 lab=nfixed}
C {lab_pin.sym} 20 570 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l175 lab=IU}
C {lab_pin.sym} 20 600 0 1 {name=l176 lab=VDD}
T {fixed part, 94 units, 0.752 of nominal: code 15 with the half cell is the nominal 2.0 mA, which puts the DC codes of the corners and crossings over mismatch at 2.1 to 27.4} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MFS L=0.18 W=2 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l177 lab=IOUT}
C {lab_pin.sym} 20 720 0 1 {name=l178 lab=nfixed}
C {lab_pin.sym} -20 750 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 20 750 0 1 {name=l180 lab=VDD}
T {opens at EN low} 60 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M0 L=1 W=0.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l181 lab=nbit0}
C {lab_pin.sym} 420 570 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l183 lab=IU}
C {lab_pin.sym} 420 600 0 1 {name=l184 lab=VDD}
T {bit 0, 2 units} 460 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M0S L=0.18 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 780 0 1 {name=l185 lab=IOUT}
C {lab_pin.sym} 420 720 0 1 {name=l186 lab=nbit0}
C {lab_pin.sym} 380 750 0 0 {name=l187 lab=db0}
C {lab_pin.sym} 420 750 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M1 L=1 W=0.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l189 lab=nbit1}
C {lab_pin.sym} 820 570 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l191 lab=IU}
C {lab_pin.sym} 820 600 0 1 {name=l192 lab=VDD}
T {bit 1, 4 units} 860 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=M1S L=0.18 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 780 0 1 {name=l193 lab=IOUT}
C {lab_pin.sym} 820 720 0 1 {name=l194 lab=nbit1}
C {lab_pin.sym} 780 750 0 0 {name=l195 lab=db1}
C {lab_pin.sym} 820 750 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M2 L=1 W=0.5 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l197 lab=nbit2}
C {lab_pin.sym} 1220 570 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l199 lab=IU}
C {lab_pin.sym} 1220 600 0 1 {name=l200 lab=VDD}
T {bit 2, 8 units} 1260 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M2S L=0.18 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l201 lab=IOUT}
C {lab_pin.sym} 1220 720 0 1 {name=l202 lab=nbit2}
C {lab_pin.sym} 1180 750 0 0 {name=l203 lab=db2}
C {lab_pin.sym} 1220 750 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M3 L=1 W=0.5 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l205 lab=nbit3}
C {lab_pin.sym} 1620 570 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l207 lab=IU}
C {lab_pin.sym} 1620 600 0 1 {name=l208 lab=VDD}
T {bit 3, 16 units} 1660 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 750 0 0 {name=M3S L=0.18 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 780 0 1 {name=l209 lab=IOUT}
C {lab_pin.sym} 1620 720 0 1 {name=l210 lab=nbit3}
C {lab_pin.sym} 1580 750 0 0 {name=l211 lab=db3}
C {lab_pin.sym} 1620 750 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M4 L=1 W=0.5 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l213 lab=nbit4}
C {lab_pin.sym} 2020 570 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l215 lab=IU}
C {lab_pin.sym} 2020 600 0 1 {name=l216 lab=VDD}
T {bit 4, 32 units} 2060 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=M4S L=0.18 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 780 0 1 {name=l217 lab=IOUT}
C {lab_pin.sym} 2020 720 0 1 {name=l218 lab=nbit4}
C {lab_pin.sym} 1980 750 0 0 {name=l219 lab=db4}
C {lab_pin.sym} 2020 750 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MH L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l221 lab=nhalf}
C {lab_pin.sym} 2420 570 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l223 lab=IU}
C {lab_pin.sym} 2420 600 0 1 {name=l224 lab=VDD}
T {half-LSB cell, 1 unit} 2460 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=MHS L=0.18 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 780 0 1 {name=l225 lab=IOUT}
C {lab_pin.sym} 2420 720 0 1 {name=l226 lab=nhalf}
C {lab_pin.sym} 2380 750 0 0 {name=l227 lab=hb}
C {lab_pin.sym} 2420 750 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MBF L=1 W=0.5 nf=1 mult=288
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l229 lab=nbfixed}
C {lab_pin.sym} 20 970 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l231 lab=IU}
C {lab_pin.sym} 20 1000 0 1 {name=l232 lab=VDD}
T {x4 boost: three more copies of every cell} 60 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=MBFS L=0.18 W=2 nf=1 mult=144
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l233 lab=IOUT}
C {lab_pin.sym} 20 1120 0 1 {name=l234 lab=nbfixed}
C {lab_pin.sym} -20 1150 0 0 {name=l235 lab=bb}
C {lab_pin.sym} 20 1150 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MB0 L=1 W=0.5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l237 lab=nboost0}
C {lab_pin.sym} 420 970 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l239 lab=IU}
C {lab_pin.sym} 420 1000 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1150 0 0 {name=MB0S L=0.18 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1180 0 1 {name=l241 lab=IOUT}
C {lab_pin.sym} 420 1120 0 1 {name=l242 lab=nboost0}
C {lab_pin.sym} 380 1150 0 0 {name=l243 lab=bd0}
C {lab_pin.sym} 420 1150 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MB1 L=1 W=0.5 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l245 lab=nboost1}
C {lab_pin.sym} 820 970 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l247 lab=IU}
C {lab_pin.sym} 820 1000 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=MB1S L=0.18 W=2 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1180 0 1 {name=l249 lab=IOUT}
C {lab_pin.sym} 820 1120 0 1 {name=l250 lab=nboost1}
C {lab_pin.sym} 780 1150 0 0 {name=l251 lab=bd1}
C {lab_pin.sym} 820 1150 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MB2 L=1 W=0.5 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l253 lab=nboost2}
C {lab_pin.sym} 1220 970 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l255 lab=IU}
C {lab_pin.sym} 1220 1000 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1150 0 0 {name=MB2S L=0.18 W=2 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1180 0 1 {name=l257 lab=IOUT}
C {lab_pin.sym} 1220 1120 0 1 {name=l258 lab=nboost2}
C {lab_pin.sym} 1180 1150 0 0 {name=l259 lab=bd2}
C {lab_pin.sym} 1220 1150 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MB3 L=1 W=0.5 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l261 lab=nboost3}
C {lab_pin.sym} 1620 970 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l263 lab=IU}
C {lab_pin.sym} 1620 1000 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1150 0 0 {name=MB3S L=0.18 W=2 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1180 0 1 {name=l265 lab=IOUT}
C {lab_pin.sym} 1620 1120 0 1 {name=l266 lab=nboost3}
C {lab_pin.sym} 1580 1150 0 0 {name=l267 lab=bd3}
C {lab_pin.sym} 1620 1150 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MB4 L=1 W=0.5 nf=1 mult=96
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l269 lab=nboost4}
C {lab_pin.sym} 2020 970 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l271 lab=IU}
C {lab_pin.sym} 2020 1000 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1150 0 0 {name=MB4S L=0.18 W=2 nf=1 mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1180 0 1 {name=l273 lab=IOUT}
C {lab_pin.sym} 2020 1120 0 1 {name=l274 lab=nboost4}
C {lab_pin.sym} 1980 1150 0 0 {name=l275 lab=bd4}
C {lab_pin.sym} 2020 1150 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MBH L=1 W=0.5 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l277 lab=nbhalf}
C {lab_pin.sym} 2420 970 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 2380 1000 0 0 {name=l279 lab=IU}
C {lab_pin.sym} 2420 1000 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1150 0 0 {name=MBHS L=0.18 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1180 0 1 {name=l281 lab=IOUT}
C {lab_pin.sym} 2420 1120 0 1 {name=l282 lab=nbhalf}
C {lab_pin.sym} 2380 1150 0 0 {name=l283 lab=bh}
C {lab_pin.sym} 2420 1150 0 1 {name=l284 lab=VDD}
