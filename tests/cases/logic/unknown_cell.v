module lone(A, Y);
  input A;
  output Y;
  test_xor2 _1_ (.A(A), .B(A), .X(Y));
endmodule
