`timescale 1ns / 1ps

module tb_lna_trim;

  localparam int  SETTLE = 16;
  localparam real PERIOD = 100.0;                // 10 MHz tester clock
  localparam real SLACK  = 5.0;                  // allowance for gate delays in edge timing

  // DAC AND COMPARATOR
  // lna_dac has 94 fixed units, 2 units per code step and a half cell of 1 unit, and
  // code 15 with the half cell (125 units) is the nominal 2.0 mA, so one unit is
  // 16 uA of core current and the codes span 0.75 to 1.25 of nominal. M1 is 2.5 times
  // the four sense units and Rs2 is 8 times Rs1, so the comparator trips where the core
  // current passes 20 times IREF (the architecture, operation). The decision time is a
  // budget that the flow's constraints give the comparator too.
  localparam real UNIT_MA     = 0.016;
  localparam real FIXED_MA    = 94 * UNIT_MA;
  localparam real STEP_MA     = 2 * UNIT_MA;
  localparam real HALF_MA     = UNIT_MA;
  localparam real SENSE_RATIO = 20.0;
  localparam real DECIDE_NS   = 10.0;
  localparam real IREF_MA     = 0.1;             // the tester's reference

  logic       TRIM_CLK = 1'b0;
  logic       RST_N;
  logic       EN;
  logic       TRIM_START;
  logic [4:0] CODE_IN;
  logic       CODE_LOAD;
  wire        CMP;
  wire  [4:0] CODE;
  wire        TRIM_DONE;
  wire        TRIM_FAIL;
  wire        BUSY;
  wire        LATCH;
  wire        HALF;
  real        iref_ma;
  real        core_ma;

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

  lna_model_bias #(
    .FIXED_MA   (FIXED_MA),
    .UNIT_MA    (STEP_MA),
    .HALF_MA    (HALF_MA),
    .SENSE_RATIO(SENSE_RATIO),
    .DECIDE_NS  (DECIDE_NS)
  ) bias (
    .EN     (EN),
    .CODE   (CODE),
    .HALF   (HALF),
    .LATCH  (LATCH),
    .IREF_MA(iref_ma),
    .CORE_MA(core_ma),
    .CMP    (CMP)
  );

  int      failures        = 0;
  string   test_case       = "start";
  bit      clock_run       = 1'b0;
  logic    clock_idle      = 1'b0;
  bit      watch           = 1'b0;               // output monitors armed
  bit      cut_allowed     = 1'b0;               // a reset may cut a LATCH pulse
  bit      load_at_start   = 1'b0;               // CODE_LOAD is held across the start edge
  realtime busy_rise, busy_length, latch_rise, code_change;
  int      busy_rises      = 0;
  int      busy_falls      = 0;
  int      latch_count     = 0;

  // Target positions inside a code step, and the clocks after TRIM_START at which EN or RST_N falls
  real     fractions [5]    = '{0.05, 0.25, 0.5, 0.75, 0.95};
  int      abort_points [4] = '{4, 14, 17, 24};
  int      reset_points [3] = '{6, 19, 24};

  // CLOCK
  always #(PERIOD / 2) TRIM_CLK = clock_run ? !TRIM_CLK : clock_idle;

  // REPORTING
  function automatic bit near(input real value, input real expected);
    return value > expected - 1e-9 && value < expected + 1e-9;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s (t = %0t)", test_case, message, $realtime);
  endtask

  task automatic check_known(input string where);
    // A reduction XOR is X on any X or Z bit. Icarus mis-evaluates $isunknown of a concatenation.
    if ((^{CODE, TRIM_DONE, TRIM_FAIL, BUSY, LATCH, HALF}) === 1'bx)
      fail($sformatf("unknown output %s: CODE=%b DONE=%b FAIL=%b BUSY=%b LATCH=%b HALF=%b",
                     where, CODE, TRIM_DONE, TRIM_FAIL, BUSY, LATCH, HALF));
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    if (CODE !== 5'b10000 || TRIM_DONE !== 1'b0 || TRIM_FAIL !== 1'b0 || BUSY !== 1'b0 ||
        LATCH !== 1'b0 || HALF !== 1'b1)
      fail($sformatf("not in reset state %s: CODE=%b DONE=%b FAIL=%b BUSY=%b LATCH=%b HALF=%b",
                     where, CODE, TRIM_DONE, TRIM_FAIL, BUSY, LATCH, HALF));
  endtask

  task automatic check_idle(input string where, input logic [4:0] code, input logic done,
                            input logic failed);
    check_known(where);
    if (CODE !== code)       fail($sformatf("%s: CODE %b, expected %b", where, CODE, code));
    if (TRIM_DONE !== done)  fail($sformatf("%s: TRIM_DONE %b, expected %b", where, TRIM_DONE, done));
    if (TRIM_FAIL !== failed) fail($sformatf("%s: TRIM_FAIL %b, expected %b", where, TRIM_FAIL, failed));
    if (BUSY !== 1'b0 || LATCH !== 1'b0 || HALF !== 1'b1)
      fail($sformatf("%s: BUSY=%b LATCH=%b HALF=%b, expected idle", where, BUSY, LATCH, HALF));
  endtask

  // MONITORS
  always @(CODE) code_change = $realtime;

  always @(posedge BUSY) begin
    busy_rise = $realtime;
    busy_rises++;
    latch_count = 0;
    #(SLACK);
    if (watch) begin
      if (TRIM_DONE !== 1'b0 || TRIM_FAIL !== 1'b0) fail("flags not cleared at search start");
      if (HALF !== 1'b0) fail("HALF not low at search start");
      if (!load_at_start && CODE !== 5'b10000) fail($sformatf("first trial code %b", CODE));
    end
  end

  always @(negedge BUSY) begin
    busy_falls++;
    busy_length = $realtime - busy_rise;
  end

  always @(posedge LATCH) begin
    latch_rise = $realtime;
    latch_count++;
    if (watch) begin
      if (BUSY !== 1'b1 || HALF !== 1'b0) fail("LATCH high outside a search or with HALF high");
      if (latch_count == 1) begin
        if (latch_rise - busy_rise < SETTLE * PERIOD - SLACK ||
            latch_rise - busy_rise > SETTLE * PERIOD + SLACK)
          fail($sformatf("first compare %0.1f ns after BUSY", latch_rise - busy_rise));
        if (!load_at_start && latch_rise - code_change < SETTLE * PERIOD - SLACK)
          fail("first trial code not held for the whole first settle");
        if (load_at_start && latch_rise - code_change < (SETTLE - 1) * PERIOD - SLACK)
          fail("first trial code late with CODE_LOAD across the start");
      end else if (latch_rise - code_change < PERIOD - SLACK)
        fail("trial code changed less than one clock before its compare");
    end
  end

  always @(negedge LATCH) begin
    if (watch) begin
      if (!cut_allowed && ($realtime - latch_rise < PERIOD - SLACK || $realtime - latch_rise > PERIOD + SLACK))
        fail($sformatf("LATCH high for %0.1f ns", $realtime - latch_rise));
      if (code_change > latch_rise + SLACK && code_change < $realtime - 0.5)
        fail("trial code changed during its compare");
    end
  end

  always @(negedge TRIM_CLK) begin
    if (watch) begin
      check_known("at a falling clock edge");
      if (HALF !== !BUSY) fail("HALF is not the inverse of BUSY");
    end
  end

  // SEQUENCES
  task automatic clocks(input int count);
    repeat (count) @(negedge TRIM_CLK);
  endtask

  task automatic set_en(input logic value);
    #13 EN = value;                              // away from the clock edges, as an asynchronous input
    clocks(3);
  endtask

  task automatic load_code(input logic [4:0] value);
    CODE_IN = value;
    #7 CODE_LOAD = 1'b1;
    #20 CODE_LOAD = 1'b0;
    #7;
    if (CODE !== value) fail($sformatf("CODE_LOAD gave %b, expected %b", CODE, value));
  endtask

  // The reference that puts the comparator's threshold at a position on the code scale
  function automatic real iref_at(input real position);
    return (FIXED_MA + STEP_MA * position) / SENSE_RATIO;
  endfunction

  // One whole search, TRIM_START held high past its end to show that only an edge starts one.
  task automatic run_search(input real reference, input int expected, input logic expected_fail);
    int rises = busy_rises;
    int falls = busy_falls;
    iref_ma    = reference;
    TRIM_START = 1'b1;
    for (int clock = 0; clock < SETTLE + 20 && busy_falls == falls; clock++)
      clocks(1);
    clocks(4);
    TRIM_START = 1'b0;
    clocks(2);
    if (busy_rises != rises + 1 || busy_falls != falls + 1)
      fail($sformatf("%0d searches started and %0d ended, expected one", busy_rises - rises,
                     busy_falls - falls));
    if (latch_count != 5) fail($sformatf("%0d compares, expected 5", latch_count));
    if (busy_length < (SETTLE + 9) * PERIOD - SLACK || busy_length > (SETTLE + 9) * PERIOD + SLACK)
      fail($sformatf("search took %0.1f ns", busy_length));
    check_idle($sformatf("IREF %0.5f mA", reference), expected[4:0], 1'b1, expected_fail);
  endtask

  task automatic start_and_wait(input int count);
    TRIM_START = 1'b1;
    clocks(count);
  endtask

  // MAIN
  initial begin : main
    logic [4:0] held;
    real        reference;

    RST_N      = 1'b0;
    EN         = 1'b0;
    TRIM_START = 1'b0;
    CODE_IN    = 5'b00000;
    CODE_LOAD  = 1'b0;
    iref_ma    = IREF_MA;

    // Reset with the clock stopped low, then high, then running
    test_case = "reset with the clock stopped";
    #20 check_reset_state("clock stopped low");
    clock_idle = 1'b1;
    #100 check_reset_state("clock stopped high");
    clock_idle = 1'b0;
    #100 check_reset_state("clock stopped low again");

    test_case = "reset with the clock running";
    clock_run = 1'b1;
    clocks(4);
    check_reset_state("clock running");
    watch = 1'b1;

    test_case = "TRIM_START high at reset release";
    TRIM_START = 1'b1;
    EN = 1'b1;
    #13 RST_N = 1'b1;
    clocks(SETTLE + 12);
    if (busy_rises != 0) fail("search started without a rising TRIM_START");
    check_reset_state("after release");
    TRIM_START = 1'b0;
    clocks(2);

    // The current at code 16 with the half cell, as the receiver runs after reset
    if (!near(core_ma, FIXED_MA + 16 * STEP_MA + HALF_MA))
      fail($sformatf("core current %0.4f mA at the reset code", core_ma));

    test_case = "CODE_LOAD with the clock stopped";
    clock_run = 1'b0;
    #200;
    load_code(5'b10110);
    load_code(5'b01001);
    CODE_IN = 5'b00011;
    #7 CODE_LOAD = 1'b1;
    #20 CODE_IN = 5'b11100;
    #10 if (CODE !== 5'b11100) fail("CODE does not follow CODE_IN while CODE_LOAD is high");
    CODE_LOAD = 1'b0;
    #10 CODE_IN = 5'b00001;
    #10 if (CODE !== 5'b11100) fail("CODE follows CODE_IN after CODE_LOAD fell");
    check_idle("after load", 5'b11100, 1'b0, 1'b0);
    RST_N = 1'b0;
    #10 CODE_IN = 5'b00111;
    CODE_LOAD = 1'b1;
    #20 if (CODE !== 5'b00111) fail("CODE_LOAD does not win over RST_N");
    CODE_LOAD = 1'b0;
    #10 if (CODE !== 5'b10000) fail("reset does not set 16 once CODE_LOAD falls");
    CODE_LOAD = 1'b1;
    #10 RST_N = 1'b1;
    #10 if (CODE !== 5'b00111) fail("stored code lost across reset release");
    CODE_LOAD = 1'b0;
    RST_N = 1'b0;
    #10 RST_N = 1'b1;
    #10 check_reset_state("load during reset");
    if (TRIM_CLK !== 1'b0) fail("clock did not stay stopped");
    clock_run = 1'b1;
    clocks(3);

    // Every code, with the threshold at several places inside its step. The search
    // compares with the half cell off, so the current it leaves, with the cell on, is
    // within half a step of 20 times IREF.
    test_case = "targets between two codes";
    for (int code = 0; code < 32; code++)
      foreach (fractions[i]) begin
        reference = iref_at(code + fractions[i]);
        test_case = $sformatf("target %0.2f codes", code + fractions[i]);
        run_search(reference, code, code == 0 || code == 31);
        if (core_ma - SENSE_RATIO * reference > HALF_MA + 1e-9 ||
            SENSE_RATIO * reference - core_ma > HALF_MA + 1e-9)
          fail($sformatf("core current %0.4f mA more than half a step from %0.4f mA", core_ma,
                         SENSE_RATIO * reference));
      end

    test_case = "nominal IREF";
    run_search(IREF_MA, 15, 1'b0);
    if (!near(core_ma, 2.0))
      fail($sformatf("core current %0.4f mA at 100 uA", core_ma));

    test_case = "IREF missing";
    run_search(0.0, 0, 1'b1);
    test_case = "good search clears TRIM_FAIL";
    run_search(iref_at(13.5), 13, 1'b0);
    test_case = "IREF too small";
    run_search(iref_at(-1.5), 0, 1'b1);
    test_case = "good search after IREF too small";
    run_search(iref_at(4.3), 4, 1'b0);
    test_case = "IREF too large";
    run_search(iref_at(33.0), 31, 1'b1);
    test_case = "good search after IREF too large";
    run_search(iref_at(23.75), 23, 1'b0);

    test_case = "TRIM_START with EN low";
    set_en(1'b0);
    begin
      int rises;
      rises = busy_rises;
      start_and_wait(SETTLE + 12);
      if (busy_rises != rises) fail("search started with EN low");
      check_idle("refused", 5'd23, 1'b0, 1'b1);
      if (!near(core_ma, 0.0)) fail("core current with EN low");
      TRIM_START = 1'b0;
      clocks(2);
    end
    set_en(1'b1);
    check_idle("EN back high", 5'd23, 1'b0, 1'b1);
    test_case = "good search after a refusal";
    run_search(iref_at(8.5), 8, 1'b0);

    foreach (abort_points[i]) begin
      test_case = $sformatf("EN falls %0d clocks after TRIM_START", abort_points[i]);
      held = 5'b01101 + 5'(i);
      load_code(held);
      iref_ma = iref_at(28.5);
      start_and_wait(abort_points[i]);
      if (BUSY !== 1'b1) fail("search not running before EN fell");
      set_en(1'b0);
      clocks(1);
      check_idle("after abort", held, 1'b0, 1'b1);
      TRIM_START = 1'b0;
      clocks(SETTLE + 12);
      check_idle("after abort, later", held, 1'b0, 1'b1);
      set_en(1'b1);
      clocks(4);
      check_idle("EN high again", held, 1'b0, 1'b1);
    end
    test_case = "good search after an abort";
    run_search(iref_at(3.5), 3, 1'b0);

    foreach (reset_points[i]) begin
      test_case = $sformatf("RST_N falls %0d clocks after TRIM_START", reset_points[i]);
      iref_ma = iref_at(18.5);
      start_and_wait(reset_points[i]);
      if (BUSY !== 1'b1) fail("search not running before the reset");
      cut_allowed = 1'b1;
      #23 RST_N = 1'b0;
      #5 check_reset_state("just after RST_N fell");
      clocks(3);
      check_reset_state("reset held, clock running");
      #13 RST_N = 1'b1;
      clocks(SETTLE + 12);
      cut_allowed = 1'b0;
      if (BUSY !== 1'b0) fail("search restarted after the reset without a TRIM_START edge");
      check_reset_state("after release");
      TRIM_START = 1'b0;
      clocks(3);
    end
    test_case = "good search after a reset";
    run_search(iref_at(26.5), 26, 1'b0);

    test_case = "CODE_LOAD during a search";
    fork
      run_search(iref_at(14.5), 14, 1'b0);
      begin
        clocks(SETTLE + 6);
        CODE_IN = 5'b00111;
        #7 CODE_LOAD = 1'b1;
        clocks(3);
        if (CODE === 5'b00111) fail("CODE took CODE_IN during the search");
        CODE_LOAD = 1'b0;
      end
    join
    test_case = "CODE_LOAD held across the start edge";
    load_at_start = 1'b1;
    CODE_IN = 5'b00010;
    CODE_LOAD = 1'b1;
    #10;
    fork
      run_search(iref_at(20.5), 20, 1'b0);
      begin
        clocks(8);
        CODE_LOAD = 1'b0;
      end
    join
    load_at_start = 1'b0;
    test_case = "CODE_LOAD after a search";
    load_code(5'b00101);
    check_idle("load after search", 5'b00101, 1'b1, 1'b0);
    if (!near(core_ma, FIXED_MA + 5 * STEP_MA + HALF_MA))
      fail($sformatf("core current %0.4f mA on the loaded code", core_ma));

    test_case = "end";
    clocks(2);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A run that stalls ends without a failures line, which counts as a failure.
  initial begin
    #20ms;
    $display("watchdog: simulation stopped in case '%s'", test_case);
    $finish(0);
  end

endmodule
