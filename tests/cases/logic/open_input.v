module lone(A, Y);
  input A;
  output Y;
  test_nand2 _1_ (.A(A), .Y(Y));
endmodule
