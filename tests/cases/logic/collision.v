module lone(A, Y);
  input A;
  output Y;
  wire a_b;
  wire \a.b ;
  test_inv _1_ (.A(A), .Y(a_b));
  test_inv _2_ (.A(a_b), .Y(\a.b ));
  test_inv _3_ (.A(\a.b ), .Y(Y));
endmodule
