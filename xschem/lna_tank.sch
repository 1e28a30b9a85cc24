v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=OUT}
C {ind.sym} 0 -50 0 0 {name=Lt value=50n m=1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -20 0 1 {name=l2 lab=LOSS}
C {res.sym} 0 50 0 0 {name=Rloss value=28.3 m=1}
C {lab_pin.sym} 0 20 0 1 {name=l3 lab=LOSS}
C {lab_pin.sym} 0 80 0 1 {name=l4 lab=OUT}
T {coil model, Q = 10 at 900 MHz; 57 mV DC drop} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cadd model=cap_mim_m3_1 W=11.6 L=11.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=VDD}
T {0.28 pF with M2's drain and the 50 fF mixer
centres the tank, so 800 and 1000 MHz lie within
2 dB; it also moves S11 through M1's Cgd} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Rdeq W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 700 30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l9 lab=VDD}
T {1.2 kohm de-Q: Rp about 850 ohm, tank Q about 3,
so the gain stays within 2 dB over the band} 740 -10 0 0 0.2 0.2 {}
