* A hand-written netlist in the form of an extraction, for the wiring capacitance script.
.subckt other VSS G
C0 G VSS 1p
.ends
.subckt lna_core VSS G S1 OUT
X0 d1 G S1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35
X1 G S1 sky130_fd_pr__cap_mim_m3_1 l=9 w=9
Cw0 G S1 10f
Cw1 VSS g 2.5e-15
Cw2 d1 G
+ 0.0005p
Cw3 G G 7f
Cw4 d1 S1 40f
Cw5 d1 OUT 3e-15
.ends lna_core
.subckt lna_core VSS G S1 OUT
Cw0 G S1 100f
.ends
