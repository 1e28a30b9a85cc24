`timescale 1ns / 1ps

module tb_lna_trim_reset;

  localparam real PERIOD = 100.0;

  logic       TRIM_CLK;
  logic       RST_N;
  logic       EN;
  logic       TRIM_START;
  logic [4:0] CODE_IN;
  logic       CODE_LOAD;
  real        iref_ma = 0.1;
  real        core_ma;
  wire        CMP;
  wire  [4:0] CODE;
  wire        TRIM_DONE;
  wire        TRIM_FAIL;
  wire        BUSY;
  wire        LATCH;
  wire        HALF;

  lna_trim dut (
    .TRIM_CLK  (TRIM_CLK),
    .RST_N     (RST_N),
    .EN        (EN),
    .TRIM_START(TRIM_START),
    .CMP       (CMP),
    .CODE_IN   (CODE_IN),
    .CODE_LOAD (CODE_LOAD),
    .CODE      (CODE),
    .TRIM_DONE (TRIM_DONE),
    .TRIM_FAIL (TRIM_FAIL),
    .BUSY      (BUSY),
    .LATCH     (LATCH),
    .HALF      (HALF)
  );

  // The comparator's output latch holds no decision at power-up, so CMP stays unknown
  // until the first compare. The values are those of the logic bench.
  lna_model_bias #(
    .FIXED_MA   (1.504),
    .UNIT_MA    (0.032),
    .HALF_MA    (0.016),
    .SENSE_RATIO(20.0),
    .DECIDE_NS  (10.0)
  ) bias (
    .EN     (EN),
    .CODE   (CODE),
    .HALF   (HALF),
    .LATCH  (LATCH),
    .IREF_MA(iref_ma),
    .CORE_MA(core_ma),
    .CMP    (CMP)
  );

  // One bit for each output pin, set once that pin is X or Z at any check
  logic [9:0] unknown = '0;
  int         count;

  task automatic check(input string where);
    logic [9:0] outputs;
    outputs = {CODE, TRIM_DONE, TRIM_FAIL, BUSY, LATCH, HALF};
    for (int b = 0; b < 10; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
        unknown[b] = 1'b1;
    $display("%s: CODE=%b TRIM_DONE=%b TRIM_FAIL=%b BUSY=%b LATCH=%b HALF=%b", where, CODE,
             TRIM_DONE, TRIM_FAIL, BUSY, LATCH, HALF);
  endtask

  task automatic clocks(input int number);
    repeat (number) begin
      #(PERIOD / 2) TRIM_CLK = 1'b1;
      #(PERIOD / 2) TRIM_CLK = 1'b0;
    end
  endtask

  initial begin
    // POWER-UP
    // Every input is unknown until the tester drives it, with RST_N low.
    #1;
    TRIM_CLK   = 1'b0;
    RST_N      = 1'b0;
    EN         = 1'b0;
    TRIM_START = 1'b0;
    CODE_IN    = 5'b00000;
    CODE_LOAD  = 1'b0;

    // RESET WITH NO CLOCK
    #20 check("reset, clock stopped low");
    TRIM_CLK = 1'b1;
    #20 check("reset, clock stopped high");
    TRIM_CLK = 1'b0;

    // RESET WITH THE CLOCK RUNNING
    clocks(4);
    check("reset, four clocks");

    // RELEASE
    #13 RST_N = 1'b1;
    clocks(4);
    check("released, EN low");
    #13 EN = 1'b1;
    clocks(4);
    check("released, EN high");

    count = 0;
    for (int b = 0; b < 10; b++)
      count += unknown[b];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
