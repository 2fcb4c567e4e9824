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
  real  residual, unit;

  task automatic present(input logic [2:0] value);
    #(t_sar) f = value;
  endtask

  always @(posedge pick) begin
    t_pick_edge = $realtime;
    chain = sel_tap[HALF][d] * starved_scale() + mix_code[HALF][0] + t_comb + t_drv + t_in
            + (HALF == 0 ? t_in_skew : 0.0) + repl_offset[HALF];
  end

  // SAR
  // Each unit delays the leading edge by its step and its detector decides one bit.
  always @(posedge close) begin
    decision = 3'd0;
    if (enable && pick) begin
      unit = tdu_step[HALF];
      residual = $realtime - (t_pick_edge + chain) + sar_round * unit - bbpd_offset[HALF];
      for (int bit_index = 2; bit_index >= 0; bit_index--)
        if (residual >= (1 << bit_index) * unit) begin
          decision[bit_index] = 1'b1;
          residual = residual - (1 << bit_index) * unit;
        end
    end
    fork present(decision); join_none
  end

endmodule
