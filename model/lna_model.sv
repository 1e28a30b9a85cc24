// Real-number model of lna_top, with every parameter given by the instance that uses it.

`timescale 1ns / 1ps

// BIAS AND TRIM COMPARATOR
// The core current is a fixed part plus one unit for each code step, and the half
// cell adds its own share. The StrongARM latch decides on the rising LATCH and its
// output latch holds CMP until the next decision, so CMP is unknown before the first.
module lna_model_bias #(
  parameter real FIXED_MA    = 0.0,              // core current at code 0, half cell off
  parameter real UNIT_MA     = 0.0,              // one code step
  parameter real HALF_MA     = 0.0,              // half cell
  parameter real SENSE_RATIO = 0.0,              // core current at the latch threshold over IREF
  parameter real DECIDE_NS   = 0.0               // rising LATCH to CMP
) (
  input  logic       EN,
  input  logic [4:0] CODE,
  input  logic       HALF,
  input  logic       LATCH,
  input  real        IREF_MA,                    // drawn from the IREF pin, 0 when it is open
  output real        CORE_MA,
  output logic       CMP                         // 1 while the core current is above its share of IREF
);

  assign CORE_MA = EN ? FIXED_MA + UNIT_MA * CODE + (HALF ? HALF_MA : 0.0) : 0.0;

  initial CMP = 1'bx;

  always @(posedge LATCH)
    CMP <= #(DECIDE_NS * 1ns) CORE_MA > SENSE_RATIO * IREF_MA;

endmodule

// RF PATH
// The gain is the product of three block transfers, each a fitted rational function of
// x = f / F_REF_HZ: the input network from the source's open-circuit voltage to M1's
// gate-source voltage, the core's transconductance into an AC-grounded output, and the
// load, which is the tank on its mixer load in parallel with the core's output.
//   1 / Hin = IN_A0 + IN_A2 x^2 + j (IN_B1 x + IN_B3 x^3)
//   Gm      = CORE_GM / (1 + CORE_R2 x^2 + j CORE_I1 x)
//   Yload   = TANK_G0 + TANK_G2 / x^2 + j (w TANK_C_F - 1 / (w TANK_L_H))
//             + OUT_G0 + OUT_G2 x^2 + j (w OUT_C_F + OUT_B3 x^3)
//   Av      = Hin Gm / Yload
// Compression is a third-order term on the source voltage, y = Av (v + K3 v^3), and the
// noise factor is a parabola in x about F_REF_HZ. After EN rises the gain follows the
// core current, which starts after WAKE_DELAY_NS with a share WAKE_EXCESS above its
// final value that decays with WAKE_TAU_NS, as the current to GAIN_EXPONENT.
module lna_model_rf #(
  parameter real F_REF_HZ    = 900e6,
  parameter real IN_A0       = 0.0,
  parameter real IN_A2       = 0.0,
  parameter real IN_B1       = 0.0,
  parameter real IN_B3       = 0.0,
  parameter real CORE_GM     = 0.0,              // S, low-frequency gm of the core
  parameter real CORE_R2     = 0.0,
  parameter real CORE_I1     = 0.0,
  parameter real TANK_G0     = 0.0,              // S
  parameter real TANK_G2     = 0.0,              // S, coil loss seen in parallel at F_REF_HZ
  parameter real TANK_C_F    = 0.0,
  parameter real TANK_L_H    = 0.0,
  parameter real OUT_G0      = 0.0,              // S
  parameter real OUT_G2      = 0.0,              // S
  parameter real OUT_C_F     = 0.0,
  parameter real OUT_B3      = 0.0,              // S
  parameter real K3          = 0.0,              // 1/V^2, on the source's open-circuit voltage
  parameter real NF_F0       = 1.0,              // noise factor at F_REF_HZ
  parameter real NF_F1       = 0.0,
  parameter real NF_F2       = 0.0,
  parameter real WAKE_DELAY_NS = 0.0,
  parameter real WAKE_EXCESS = 0.0,
  parameter real WAKE_TAU_NS = 1.0,
  parameter real GAIN_EXPONENT = 1.0
) (
  input  logic EN,
  input  real  FREQ_HZ,
  input  real  AMPLITUDE,                        // source open-circuit peak, V
  output real  GAIN_DB,                          // RFOUT over the source's open-circuit voltage
  output real  OUT_AMPLITUDE,                    // fundamental at RFOUT, peak V
  output real  IM3_AMPLITUDE,                    // each third-order product for two tones of AMPLITUDE
  output real  NF_DB
);

  localparam real PI = 3.141592653589793;

  real awake_since;
  real wake_scale;

  function automatic real small_signal_gain(input real f);
    real x, w;
    real hin_re, hin_im, gm_re, gm_im, y_re, y_im;
    real den, num_re, num_im;
    x = f / F_REF_HZ;
    w = 2.0 * PI * f;

    // input network
    den = (IN_A0 + IN_A2 * x * x) ** 2 + (IN_B1 * x + IN_B3 * x ** 3) ** 2;
    hin_re = (IN_A0 + IN_A2 * x * x) / den;
    hin_im = -(IN_B1 * x + IN_B3 * x ** 3) / den;

    // core transconductance
    den = (1.0 + CORE_R2 * x * x) ** 2 + (CORE_I1 * x) ** 2;
    gm_re = CORE_GM * (1.0 + CORE_R2 * x * x) / den;
    gm_im = -CORE_GM * CORE_I1 * x / den;

    // load admittance
    y_re = TANK_G0 + TANK_G2 / (x * x) + OUT_G0 + OUT_G2 * x * x;
    y_im = w * TANK_C_F - 1.0 / (w * TANK_L_H) + w * OUT_C_F + OUT_B3 * x ** 3;

    num_re = hin_re * gm_re - hin_im * gm_im;
    num_im = hin_re * gm_im + hin_im * gm_re;
    return $sqrt((num_re ** 2 + num_im ** 2) / (y_re ** 2 + y_im ** 2));
  endfunction

  function automatic real noise_factor(input real f);
    real offset;
    offset = f / F_REF_HZ - 1.0;
    return NF_F0 + NF_F1 * offset + NF_F2 * offset * offset;
  endfunction

  // WAKE
  // The scale is updated every nanosecond for twenty time constants after the delay,
  // then held at 1, so an idle model leaves no events behind.
  initial begin
    awake_since = 0.0;
    wake_scale = 0.0;
  end

  always @(posedge EN) begin
    awake_since = $realtime;
    wake_scale = 0.0;
    while (EN && $realtime - awake_since < WAKE_DELAY_NS + 20.0 * WAKE_TAU_NS) begin
      #1;
      if (EN && $realtime - awake_since >= WAKE_DELAY_NS)
        wake_scale = (1.0 + WAKE_EXCESS * $exp(-($realtime - awake_since - WAKE_DELAY_NS) / WAKE_TAU_NS)) ** GAIN_EXPONENT;
    end
    if (EN)
      wake_scale = 1.0;
  end

  always @(negedge EN)
    wake_scale = 0.0;

  // OUTPUTS
  always @* begin
    OUT_AMPLITUDE = wake_scale * small_signal_gain(FREQ_HZ) * (AMPLITUDE + 0.75 * K3 * AMPLITUDE ** 3);
    IM3_AMPLITUDE = wake_scale * small_signal_gain(FREQ_HZ) * 0.75 * (K3 < 0.0 ? -K3 : K3) * AMPLITUDE ** 3;
    GAIN_DB = (OUT_AMPLITUDE > 0.0 && AMPLITUDE > 0.0) ? 20.0 * $log10(OUT_AMPLITUDE / AMPLITUDE) : -200.0;
    NF_DB = 10.0 * $log10(noise_factor(FREQ_HZ));
  end

endmodule

// TOP
module lna_model #(
  parameter real FIXED_MA      = 0.0,
  parameter real UNIT_MA       = 0.0,
  parameter real HALF_MA       = 0.0,
  parameter real SENSE_RATIO   = 0.0,
  parameter real DECIDE_NS     = 0.0,
  parameter real F_REF_HZ      = 900e6,
  parameter real IN_A0         = 0.0,
  parameter real IN_A2         = 0.0,
  parameter real IN_B1         = 0.0,
  parameter real IN_B3         = 0.0,
  parameter real CORE_GM       = 0.0,
  parameter real CORE_R2       = 0.0,
  parameter real CORE_I1       = 0.0,
  parameter real TANK_G0       = 0.0,
  parameter real TANK_G2       = 0.0,
  parameter real TANK_C_F      = 0.0,
  parameter real TANK_L_H      = 0.0,
  parameter real OUT_G0        = 0.0,
  parameter real OUT_G2        = 0.0,
  parameter real OUT_C_F       = 0.0,
  parameter real OUT_B3        = 0.0,
  parameter real K3            = 0.0,
  parameter real NF_F0         = 1.0,
  parameter real NF_F1         = 0.0,
  parameter real NF_F2         = 0.0,
  parameter real WAKE_DELAY_NS = 0.0,
  parameter real WAKE_EXCESS   = 0.0,
  parameter real WAKE_TAU_NS   = 1.0,
  parameter real GAIN_EXPONENT = 1.0
) (
  input  logic       EN,
  input  logic [4:0] CODE,
  input  logic       HALF,
  input  logic       LATCH,
  input  real        IREF_MA,
  input  real        FREQ_HZ,
  input  real        AMPLITUDE,
  output real        CORE_MA,
  output logic       CMP,
  output real        GAIN_DB,
  output real        OUT_AMPLITUDE,
  output real        IM3_AMPLITUDE,
  output real        NF_DB
);

  lna_model_bias #(
    .FIXED_MA(FIXED_MA), .UNIT_MA(UNIT_MA), .HALF_MA(HALF_MA),
    .SENSE_RATIO(SENSE_RATIO), .DECIDE_NS(DECIDE_NS)
  ) bias (
    .EN(EN), .CODE(CODE), .HALF(HALF), .LATCH(LATCH), .IREF_MA(IREF_MA),
    .CORE_MA(CORE_MA), .CMP(CMP)
  );

  lna_model_rf #(
    .F_REF_HZ(F_REF_HZ),
    .IN_A0(IN_A0), .IN_A2(IN_A2), .IN_B1(IN_B1), .IN_B3(IN_B3),
    .CORE_GM(CORE_GM), .CORE_R2(CORE_R2), .CORE_I1(CORE_I1),
    .TANK_G0(TANK_G0), .TANK_G2(TANK_G2), .TANK_C_F(TANK_C_F), .TANK_L_H(TANK_L_H),
    .OUT_G0(OUT_G0), .OUT_G2(OUT_G2), .OUT_C_F(OUT_C_F), .OUT_B3(OUT_B3),
    .K3(K3), .NF_F0(NF_F0), .NF_F1(NF_F1), .NF_F2(NF_F2),
    .WAKE_DELAY_NS(WAKE_DELAY_NS), .WAKE_EXCESS(WAKE_EXCESS), .WAKE_TAU_NS(WAKE_TAU_NS),
    .GAIN_EXPONENT(GAIN_EXPONENT)
  ) rf (
    .EN(EN), .FREQ_HZ(FREQ_HZ), .AMPLITUDE(AMPLITUDE),
    .GAIN_DB(GAIN_DB), .OUT_AMPLITUDE(OUT_AMPLITUDE), .IM3_AMPLITUDE(IM3_AMPLITUDE), .NF_DB(NF_DB)
  );

endmodule
