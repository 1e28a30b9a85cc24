* A hand-written schematic netlist of lna_core, which has no wiring capacitance.
.subckt lna_core VSS G S1 OUT
XM1 d1 G S1 VSS sky130_fd_pr__nfet_01v8 L=0.35 W=550 nf=110
XCex G S1 sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
.ends
