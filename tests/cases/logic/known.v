/* Structural netlist in the form that Yosys writes */

module pair(CLK, RST_N, D, Q);
  input CLK;
  wire CLK;
  input RST_N;
  input [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  wire \stage.out ;
  wire [3:2] mid;
  (* keep = 1 *)
  test_inv _1_ (
    .A(D[0]),
    .Y(\stage.out )
  );
  test_nand2 \bit[0].gate  (.A(\stage.out ), .B(D[1]), .Y(mid[3]));
  // the flop leaves Q_N open
  test_flop _3_ (
    .CLK(CLK),
    .D(mid[3]),
    .Q(Q[0]),
    .RESET_B(RST_N)
  );
  test_flop _4_ (.CLK(CLK), .D(Q[0]), .Q(Q[1]), .Q_N(), .RESET_B(RST_N));
endmodule
