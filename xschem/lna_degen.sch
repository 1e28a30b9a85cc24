v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=B}
C {ind.sym} 0 -150 0 0 {name=Ls value=\{lmain\} m=1}
C {lab_pin.sym} 0 -180 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 -120 0 1 {name=l2 lab=SKIN}
C {ind.sym} 0 -50 0 0 {name=Lf value=\{lf\} m=1}
C {lab_pin.sym} 0 -80 0 1 {name=l3 lab=SKIN}
C {lab_pin.sym} 0 -20 0 1 {name=l4 lab=LOSS}
C {res.sym} 100 -50 0 0 {name=Rf value=\{rf\} m=1}
C {lab_pin.sym} 100 -80 0 1 {name=l5 lab=SKIN}
C {lab_pin.sym} 100 -20 0 1 {name=l6 lab=LOSS}
C {res.sym} 0 50 0 0 {name=Rloss value=\{ls_dc_ohm\} m=1}
C {lab_pin.sym} 0 20 0 1 {name=l7 lab=LOSS}
C {lab_pin.sym} 0 80 0 1 {name=l8 lab=B}
T {on-chip coil model: 3.8 nH at Q = 10 (900 MHz); Rloss is
its DC resistance and carries the whole DC current} 140 30 0 0 0.2 0.2 {}
T {3.8 nH sets Re(Zin) = gm Ls / Ct to the source as
the gate coil and the pad on RFIN transform it} 140 -190 0 0 0.2 0.2 {}
T {Lf and Rf add the rest of the 900 MHz loss above about
100 MHz and hold Q at 10 for any DC resistance up to
the 900 MHz loss; Lf is a quarter of the coil} 140 -80 0 0 0.2 0.2 {}
C {code_shown.sym} 400 -180 0 0 {name=coil only_toplevel=false value="
.param lcoil = 3.8n
.param w0 = 5.6548668e9
.param lf = \{lcoil / 4\}
.param xf = \{w0 * lf\}
.param extra = \{max(w0 * lcoil / 10 - ls_dc_ohm, 1e-6)\}
.param rf = \{2 * extra * xf ** 2 / (xf ** 2 + sqrt(xf ** 4 - 4 * extra ** 2 * xf ** 2))\}
.param lmain = \{lcoil - rf ** 2 * xf / (rf ** 2 + xf ** 2) / w0\}"}
