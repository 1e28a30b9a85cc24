module lone(A, Y);
  input A;
  output Y;
  test_inv _1_ (.A(A) .Y(Y));
endmodule
