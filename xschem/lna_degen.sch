v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=B}
C {ind.sym} 0 -50 0 0 {name=Ls value=3.2n m=1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 -20 0 1 {name=l2 lab=LOSS}
C {res.sym} 0 50 0 0 {name=Rloss value=1.81 m=1}
C {lab_pin.sym} 0 20 0 1 {name=l3 lab=LOSS}
C {lab_pin.sym} 0 80 0 1 {name=l4 lab=B}
T {on-chip coil model: Q = 10 at 900 MHz;
the series loss also carries the 2 mA DC,
which the 17 ohm mirror source resistors copy} 40 -60 0 0 0.2 0.2 {}
T {3.2 nH sets Re(Zin) = gm Ls / Ct near 50 ohm} 40 0 0 0 0.2 0.2 {}
