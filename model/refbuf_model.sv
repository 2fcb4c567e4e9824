`timescale 1ps/1fs
// Reference buffer: ck and ckb, the divide by two and the ring gates with run retimed per half.
module refbuf_model (
  input  logic ckref,
  input  logic run,
  output logic ck = 1'b0,
  output logic ckb,
  output logic clk_half = 1'b0,
  output logic gate_h = 1'b1,
  output logic gate_l = 1'b1
);
  import estrel_model_pkg::*;

  logic run_h = 1'b0;
  logic run_l = 1'b0;
  logic next_h, next_l, level_h, level_l;

  task automatic drive_ck(input logic value, input real delay);
    #(delay) ck = value;
  endtask

  task automatic drive_half(input logic value, input real delay);
    #(delay) clk_half = value;
  endtask

  task automatic drive_gate(input bit low_half, input logic value, input real delay);
    #(delay);
    if (low_half) gate_l = value;
    else gate_h = value;
  endtask

  // BUFFER
  always @(posedge ckref) fork drive_ck(1'b1, t_in); join_none
  always @(negedge ckref) fork drive_ck(1'b0, t_in + t_in_skew); join_none

  assign ckb = ~ck;

  // DIVIDER
  always @(posedge ck) fork drive_half(~clk_half, t_div); join_none

  // RUN RETIMING
  // Each latch is open while its own ring is gated, so run never cuts a window short.
  always_latch if (!ck) run_h = run;
  always_latch if (ck) run_l = run;

  // GATES
  assign next_h = !(ck && run_h);
  assign next_l = !(!ck && run_l);

  always @(posedge next_h or negedge next_h) begin
    level_h = next_h;
    fork drive_gate(1'b0, level_h, t_gate); join_none
  end

  always @(posedge next_l or negedge next_l) begin
    level_l = next_l;
    fork drive_gate(1'b1, level_l, t_gate); join_none
  end

endmodule
