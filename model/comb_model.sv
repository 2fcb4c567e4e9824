`timescale 1ps/1fs
// Latching edge combiner: set by the L path's rising edge, cleared by the H path's.
module comb_model (
  input  logic set_in,
  input  logic clr_in,
  output logic out = 1'b0
);
  import estrel_model_pkg::*;

  task automatic launch(input logic level);
    #(level ? t_comb_set : t_comb_clear) out = level;
  endtask

  always @(posedge set_in) fork launch(1'b1); join_none
  always @(posedge clr_in) fork launch(1'b0); join_none

endmodule
