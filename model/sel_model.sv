`timescale 1ps/1fs
// Selector: tap D of a line of the ring's own starved stage, tau a code.
module sel_model #(parameter int HALF = 0, parameter bit CHECK = 1'b1) (
  input  logic       in,
  input  logic [2:0] d,
  output logic       out = 1'b0
);
  import estrel_model_pkg::*;

  real busy_until = -1.0;
  real delay;
  logic value;

  task automatic launch(input logic level, input real wait_ps);
    #(wait_ps) out = level;
  endtask

  always @(posedge in or negedge in) begin
    value = in;
    delay = sel_tap[HALF][d] * starved_scale();
    busy_until = $realtime + delay;
    fork launch(value, delay); join_none
  end

  // A code change with an edge inside the line bends that edge.
  always @(d)
    if (CHECK && $realtime < busy_until)
      fail($sformatf("SEL %s code changed to %0d with an edge in flight", HALF ? "L" : "H", d));

endmodule
