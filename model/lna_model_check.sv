// Runs the model on the parameters fitted at one corner and prints its figures.

`timescale 1ns / 1ps

module lna_model_check;

  `include "lna_model_fit.svh"

  localparam real SOURCE_OHM = 50.0;
  localparam real SMALL_V = 6.325e-3;            // -40 dBm available

  logic       en;
  logic [4:0] code;
  logic       half;
  logic       latch;
  real        iref_ma;
  real        freq_hz;
  real        amplitude;
  real        core_ma;
  logic       cmp;
  real        gain_db;
  real        out_amplitude;
  real        im3_amplitude;
  real        nf_db;

  lna_model #(
    .FIXED_MA(FIXED_MA), .UNIT_MA(UNIT_MA), .HALF_MA(HALF_MA),
    .SENSE_RATIO(SENSE_RATIO), .DECIDE_NS(DECIDE_NS),
    .F_REF_HZ(F_REF_HZ),
    .IN_A0(IN_A0), .IN_A2(IN_A2), .IN_B1(IN_B1), .IN_B3(IN_B3),
    .CORE_GM(CORE_GM), .CORE_R2(CORE_R2), .CORE_I1(CORE_I1),
    .TANK_G0(TANK_G0), .TANK_G2(TANK_G2), .TANK_C_F(TANK_C_F), .TANK_L_H(TANK_L_H),
    .OUT_G0(OUT_G0), .OUT_G2(OUT_G2), .OUT_C_F(OUT_C_F), .OUT_B3(OUT_B3),
    .K3(K3), .NF_F0(NF_F0), .NF_F1(NF_F1), .NF_F2(NF_F2),
    .WAKE_DELAY_NS(WAKE_DELAY_NS), .WAKE_EXCESS(WAKE_EXCESS), .WAKE_TAU_NS(WAKE_TAU_NS),
    .GAIN_EXPONENT(GAIN_EXPONENT)
  ) dut (
    .EN(en), .CODE(code), .HALF(half), .LATCH(latch), .IREF_MA(iref_ma),
    .FREQ_HZ(freq_hz), .AMPLITUDE(amplitude),
    .CORE_MA(core_ma), .CMP(cmp), .GAIN_DB(gain_db), .OUT_AMPLITUDE(out_amplitude),
    .IM3_AMPLITUDE(im3_amplitude), .NF_DB(nf_db)
  );

  function automatic real dbm(input real peak);
    return 10.0 * $log10(peak * peak / (8.0 * SOURCE_OHM) / 1e-3);
  endfunction

  real wake_gain [0:1999];
  real final_db, small_db, low, high, middle, worst_nf, settled;
  integer index;

  initial begin
    en = 0;
    code = DC_CODE;
    half = 1;
    latch = 0;
    iref_ma = 0.0;
    freq_hz = 900e6;
    amplitude = SMALL_V;

    // WAKE
    #100 en = 1;
    for (index = 0; index < 2000; index++) begin
      #1 wake_gain[index] = gain_db;
    end
    #3000 final_db = gain_db;
    settled = 0.0;
    for (index = 0; index < 2000; index++)
      if (wake_gain[index] < final_db - 1.0 || wake_gain[index] > final_db + 1.0)
        settled = index + 1;
    $display("model wake_ns = %.2f", settled);
    $display("model core_ma = %.4f", core_ma);

    // GAIN AND NOISE
    for (index = 800; index <= 1000; index += 100) begin
      freq_hz = index * 1e6;
      #1 $display("model gain_%0d_db = %.4f", index, gain_db);
    end
    worst_nf = -1.0;
    for (index = 800; index <= 1000; index += 10) begin
      freq_hz = index * 1e6;
      #1 if (nf_db > worst_nf) worst_nf = nf_db;
    end
    $display("model nf_max_db = %.4f", worst_nf);

    // COMPRESSION
    freq_hz = 900e6;
    #1 small_db = gain_db;
    $display("model iip3_dbm = %.3f", dbm(amplitude * $sqrt(out_amplitude / im3_amplitude)));
    low = SMALL_V;
    high = 2.0;
    amplitude = high;
    #1 if (gain_db > small_db - 1.0) begin
      $display("model: no 1 dB compression below %.1f V", high);
      $fatal(1);
    end
    repeat (60) begin
      middle = $sqrt(low * high);
      amplitude = middle;
      #1 if (gain_db > small_db - 1.0) low = middle; else high = middle;
    end
    $display("model p1db_dbm = %.3f", dbm(middle));
    $finish;
  end

endmodule
