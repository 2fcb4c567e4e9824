`timescale 1ps/1fs
// Safe strobe: posclk delayed through a short line of starved stages.
module half_clocks_model (
  input  logic posclk,
  output logic strobe = 1'b0
);
  import estrel_model_pkg::*;

  task automatic pulse(input real delay);
    #(delay) strobe = 1'b1;
    #(strobe_width) strobe = 1'b0;
  endtask

  always @(posedge posclk) fork pulse(t_strobe * starved_scale()); join_none

endmodule
