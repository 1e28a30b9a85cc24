// Successive-approximation search of the bias DAC code against the tester's reference current.
module lna_trim #(
  parameter int SETTLE = 16                      // clocks before the first compare
) (
  input  logic       TRIM_CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       TRIM_START,
  input  logic       CMP,
  input  logic [4:0] CODE_IN,
  input  logic       CODE_LOAD,
  output logic [4:0] CODE,
  output logic       TRIM_DONE,
  output logic       TRIM_FAIL,
  output logic       BUSY,
  output logic       LATCH,
  output logic       HALF
);

  localparam int WIDTH = $clog2(SETTLE + 10);

  logic             en_meta, en_sync;
  logic             start_meta, start_sync, start_last;
  logic             start_edge, start, refuse, abort, finish;
  logic [WIDTH-1:0] count, step;
  logic             settling;
  logic [4:0]       decide;
  logic [4:0]       saved;
  logic [4:0]       code_next;
  (* keep *) logic  load;
  (* keep *) logic  reset_code;
  logic [4:0]       code_set, code_clear;

  // SYNCHRONISERS
  always_ff @(posedge TRIM_CLK or negedge RST_N)
    if (!RST_N) {en_meta, en_sync} <= 2'b00;
    else        {en_meta, en_sync} <= {EN, en_meta};

  // The start flops reset high, so a TRIM_START already high at reset release is not an edge.
  always_ff @(posedge TRIM_CLK or negedge RST_N)
    if (!RST_N) {start_meta, start_sync, start_last} <= 3'b111;
    else        {start_meta, start_sync, start_last} <= {TRIM_START, start_meta, start_sync};

  assign start_edge = start_sync && !start_last && !BUSY;
  assign start      = start_edge && en_sync;
  assign refuse     = start_edge && !en_sync;
  assign abort      = BUSY && !en_sync;

  // BIT SEQUENCE
  // The count is cleared whenever the logic is idle, so it needs no reset. After the
  // first settle LATCH alternates, and each high LATCH period decides bit 4 - step / 2.
  always_ff @(posedge TRIM_CLK)
    count <= BUSY ? count + 1'b1 : '0;

  assign settling = count < WIDTH'(SETTLE - 1);
  assign step     = count - WIDTH'(SETTLE);

  always_comb
    for (int b = 0; b < 5; b++)
      decide[b] = LATCH && step[WIDTH-1:1] == (WIDTH-1)'(4 - b);

  assign finish = BUSY && en_sync && decide[0];

  // TRIAL CODE
  // The settle clocks keep writing 10000 because a CODE_LOAD held across the start edge
  // overrides the clocked write of that edge.
  always_comb begin
    code_next = CODE;
    if (abort)
      code_next = saved;
    else if (start || (BUSY && settling))
      code_next = 5'b10000;
    else if (BUSY)
      code_next = (CODE & ~(decide & {5{CMP}})) | (decide >> 1);
  end

  // The held code is copied on every idle clock and kept through the search for an abort.
  always_ff @(posedge TRIM_CLK)
    if (!BUSY) saved <= CODE;

  // CONTROL
  always_ff @(posedge TRIM_CLK or negedge RST_N)
    if (!RST_N) begin
      BUSY      <= 1'b0;
      LATCH     <= 1'b0;
      TRIM_DONE <= 1'b0;
      TRIM_FAIL <= 1'b0;
    end else begin
      LATCH <= BUSY && en_sync && !LATCH && !settling;
      if (start) begin
        BUSY      <= 1'b1;
        TRIM_DONE <= 1'b0;
        TRIM_FAIL <= 1'b0;
      end else if (refuse) begin
        TRIM_DONE <= 1'b0;
        TRIM_FAIL <= 1'b1;
      end else if (abort) begin
        BUSY      <= 1'b0;
        TRIM_FAIL <= 1'b1;
      end else if (finish) begin
        BUSY      <= 1'b0;
        TRIM_DONE <= 1'b1;
        TRIM_FAIL <= code_next == 5'b00000 || code_next == 5'b11111;
      end
    end

  assign HALF = !BUSY;

  // HELD CODE
  // Reset and CODE_LOAD reach the code through the set and clear pins, so a receiver can
  // restore a stored code with TRIM_CLK stopped. CODE_LOAD wins over reset, so a code held
  // on CODE_IN through power-up is never replaced by 16. Both terms are kept as wires so
  // that synthesis builds each set and clear as load AND data OR reset, which cannot glitch
  // when CODE_LOAD falls.
  assign load       = CODE_LOAD && !BUSY;
  assign reset_code = !RST_N && !load;
  assign code_set   = ({5{load}} & CODE_IN)  | {reset_code, 4'b0000};
  assign code_clear = ({5{load}} & ~CODE_IN) | {1'b0, {4{reset_code}}};

  for (genvar b = 0; b < 5; b++) begin : code_bit
    always_ff @(posedge TRIM_CLK or posedge code_set[b] or posedge code_clear[b])
      if (code_clear[b])    CODE[b] <= 1'b0;
      else if (code_set[b]) CODE[b] <= 1'b1;
      else                  CODE[b] <= code_next[b];
  end

endmodule
