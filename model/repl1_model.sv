`timescale 1ps/1fs
// First replica: the live pick through the main path at its minimum and a copy of REFBUF, then the TDC.
module repl1_model #(parameter int HALF = 0) (
  input  logic       pick,
  input  logic       close,                   // closing ck edge, rising
  input  logic       enable,
  output logic [7:0] q = 8'd0
);
  import estrel_model_pkg::*;

  real  t_pick_edge = 0.0;
  logic [7:0] word;
  real  gap, threshold;

  task automatic present(input logic [7:0] value);
    #(t_tdc) q = value;
  endtask

  // The replica copies the main path of its half to the pin and REFBUF to the close, so the
  // H half takes the clearing and falling delays and the falling skew. repl1_offset holds
  // what the copy leaves over.
  function automatic real chain();
    if (HALF == 0)
      return sel_tap[HALF][0] * starved_scale() + mix_code[HALF][0] + t_comb_clear + t_drv_fall
             + t_in + t_in_skew + repl1_offset[HALF];
    return sel_tap[HALF][0] * starved_scale() + mix_code[HALF][0] + t_comb_set + t_drv_rise
           + t_in + repl1_offset[HALF];
  endfunction

  always @(posedge pick) t_pick_edge = $realtime;

  // TDC
  // Bit i sets when the replica edge leads the close by its threshold, about (i + 1) tau;
  // an arbiter caught in its window resolves at random, which makes the bubbles. A pick that is not
  // high at the close fired after it or in an earlier window and has left the line, and a
  // disabled replica sees no edge at all.
  always @(posedge close) begin
    word = 8'd0;
    if (enable && pick) begin
      gap = $realtime - (t_pick_edge + chain());
      for (int i = 0; i < 8; i++) begin
        threshold = tdc_threshold[HALF][i] * starved_scale();
        if (gap - threshold > t_meta / 2.0 || threshold - gap > t_meta / 2.0)
          word[i] = gap >= threshold;
        else
          word[i] = coin();
      end
    end
    fork present(word); join_none
  end

endmodule
