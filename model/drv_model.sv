`timescale 1ps/1fs
// Output multiplexer and driver into the 50 fF pin load.
module drv_model (
  input  logic comb_in,
  input  logic ck,
  input  logic bypass,
  output logic ckdll = 1'b0
);
  import estrel_model_pkg::*;

  logic use_ck = 1'b1;
  logic mux, value;
  int   edge_count = 0;
  real  edge_time [64];

  task automatic select(input logic level);
    #(t_select) use_ck = level;
  endtask

  // An edge is dropped when the multiplexer moved again at the same instant, so a
  // zero-width glitch of the event order never reaches the pin.
  task automatic launch(input logic level, input int index, input real launched);
    #(level ? t_drv_rise : t_drv_fall);
    if (edge_count > index + 1 && edge_time[(index + 1) % 64] == launched) return;
    ckdll = level;
  endtask

  // The select is taken on ck falling, so the multiplexer moves only while ck and the
  // combiner are both low.
  always @(negedge ck) begin
    value = bypass;
    fork select(value); join_none
  end

  assign mux = use_ck ? ck : comb_in;

  always @(posedge mux or negedge mux) begin
    edge_time[edge_count % 64] = $realtime;
    edge_count++;
    fork launch(mux, edge_count - 1, $realtime); join_none
  end

endmodule
