// Stand-in for tune_fsm whose code[1:0] and done are never driven, for the reset test's known answer.
`timescale 1ns/1ps

module tune_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] start_code,
  input  logic       force_en,
  input  logic [3:0] force_code,
  input  logic       cmp,
  output wire  [3:0] code,
  output logic       det_en,
  output logic       track_a,
  output logic       track_b,
  output logic       reset_a,
  output logic       reset_b,
  output logic       strobe_en,
  output wire        done,
  output logic       clock_en
);

  assign code[3:2] = start_code[3:2];
  assign det_en    = 1'b1;
  assign track_a   = 1'b0;
  assign track_b   = 1'b0;
  assign reset_a   = 1'b1;
  assign reset_b   = 1'b1;
  assign strobe_en = 1'b0;
  assign clock_en  = 1'b1;

endmodule
