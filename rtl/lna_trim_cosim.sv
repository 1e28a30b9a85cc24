// Shell of lna_trim for ngspice's d_cosim, with its pins gathered into one input and one output vector.
`timescale 1ns / 1ps

module lna_trim_cosim (
  input  logic [10:0] IN,     // CODE_LOAD, CODE_IN[4:0], CMP, TRIM_START, EN, RST_N, TRIM_CLK
  output wire  [9:0]  OUT     // HALF, LATCH, BUSY, TRIM_FAIL, TRIM_DONE, CODE[4:0]
);

  lna_trim dut (
    .TRIM_CLK  (IN[0]),
    .RST_N     (IN[1]),
    .EN        (IN[2]),
    .TRIM_START(IN[3]),
    .CMP       (IN[4]),
    .CODE_IN   (IN[9:5]),
    .CODE_LOAD (IN[10]),
    .CODE      (OUT[4:0]),
    .TRIM_DONE (OUT[5]),
    .TRIM_FAIL (OUT[6]),
    .BUSY      (OUT[7]),
    .LATCH     (OUT[8]),
    .HALF      (OUT[9])
  );

endmodule
