* Reduced cells for the netlist writer tests

.subckt test_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt test_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* The flop keeps only its pins: D, CLK and RESET_B reach gates, Q and Q_N are driven.
.subckt test_flop CLK D RESET_B VGND VNB VPB VPWR
+ Q Q_N
X0 VGND D a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1# CLK a_2# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_2# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VGND a_2# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR a_2# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 VGND Q Q_N VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
