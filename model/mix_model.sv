`timescale 1ps/1fs
// Phase mixer: eight steps of tau/8 between taps D and D + 1.
module mix_model #(parameter int HALF = 0, parameter bit CHECK = 1'b1) (
  input  logic       in,
  input  logic [2:0] f,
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
    delay = mix_code[HALF][f];
    busy_until = $realtime + delay;
    fork launch(value, delay); join_none
  end

  always @(f)
    if (CHECK && $realtime < busy_until)
      fail($sformatf("MIX %s code changed to %0d with an edge in flight", HALF ? "L" : "H", f));

endmodule
