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
