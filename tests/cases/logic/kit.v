module kit(CLK, RST_N, D, Q, ONE);
  input CLK;
  input RST_N;
  input D;
  output Q;
  output ONE;
  sky130_fd_sc_hd__dfrtp_1 _1_ (.CLK(CLK), .D(D), .Q(Q), .RESET_B(RST_N));
  sky130_fd_sc_hd__conb_1 _2_ (.HI(ONE));
endmodule
