`timescale 1ps/1fs
// Second replica: the live pick through SEL at D, then three tunable delay units of 4, 2 and 1 mixer steps.
module repl2_model #(parameter int HALF = 0) (
  input  logic       pick,
  input  logic       close,
  input  logic       enable,
  input  logic [2:0] d,
  output logic [2:0] f = 3'd0                 // {f2, f1, f0}
);
  import estrel_model_pkg::*;

  real  t_pick_edge = 0.0;
  real  chain = 0.0;
  logic [2:0] decision;
  real  residual;

  task automatic present(input logic [2:0] value);
    #(t_sar) f = value;
  endtask

  always @(posedge pick) begin
    t_pick_edge = $realtime;
    if (HALF == 0)
      chain = sel_tap[HALF][d] * starved_scale() + mix_code[HALF][0] + t_comb_clear + t_drv_fall
              + t_in + t_in_skew + repl2_offset[HALF];
    else
      chain = sel_tap[HALF][d] * starved_scale() + mix_code[HALF][0] + t_comb_set + t_drv_rise
              + t_in + repl2_offset[HALF];
  end

  // SAR
  // Each decision compares the residual with the threshold of the code it would reach, so
  // the word is the highest code whose threshold the residual passes. The circuit truncates.
  int code;

  always @(posedge close) begin
    decision = 3'd0;
    if (enable && pick) begin
      residual = $realtime - (t_pick_edge + chain);
      code = 0;
      for (int bit_index = 2; bit_index >= 0; bit_index--)
        if (residual >= sar_threshold[HALF][code + (1 << bit_index)]) code = code + (1 << bit_index);
      decision = code[2:0];
    end
    fork present(decision); join_none
  end

endmodule
