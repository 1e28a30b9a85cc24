module lone(A, Y);
  input A;
  output Y;
  test_nand2 _1_ (.A(A), .B(1'h1), .Y(Y));
endmodule
