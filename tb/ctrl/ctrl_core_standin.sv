// Behavioural stand-in of the Estrel core as CTRL sees it: divider, two ring halves and ref_fault.
`timescale 1ps/1ps

module ctrl_core_standin #(
  parameter real T_OSC = 450.0
) (
  input  logic        ckref,
  input  logic        rst_n,
  input  logic        run,
  input  logic        acquire,
  input  logic        load,
  input  logic        repl_en,
  input  logic        bypass,
  input  logic        clear,
  input  logic        preset,
  input  logic [13:0] preset_h,
  input  logic [13:0] preset_l,
  input  logic        cal_limit,
  input  logic        slip_inject,
  input  logic        slow_load,
  input  logic        fire_stop,
  output logic        ck,
  output logic        clk_half,
  output logic        ckdll,
  output logic        valid_h,
  output logic        valid_l,
  output logic        overflow_h,
  output logic        overflow_l,
  output logic        short_h,
  output logic        short_l,
  output logic        slip_h,
  output logic        slip_l,
  output logic        calfail_h,
  output logic        calfail_l,
  output logic [13:0] held_h,
  output logic [13:0] held_l,
  output logic        ref_fault,
  output int          loads_h,
  output int          loads_l
);

  // REFERENCE PATH
  // With no fine path here, ck and ckdll are the reference itself.
  assign ck    = ckref;
  assign ckdll = ckref;

  initial clk_half = 1'b0;
  always @(posedge ckref) clk_half <= !clk_half;

  // RING HALVES
  ctrl_standin_half #(.LOW(1'b0), .T_OSC(T_OSC)) half_h (
    .rst_n, .ck (ckref), .run, .acquire, .load, .clear, .preset, .preset_word (preset_h),
    .cal_limit, .slip_inject, .slow_load, .fire_stop,
    .valid (valid_h), .overflow (overflow_h), .short_count (short_h), .slip (slip_h),
    .calfail (calfail_h), .held (held_h), .loads (loads_h)
  );

  ctrl_standin_half #(.LOW(1'b1), .T_OSC(T_OSC)) half_l (
    .rst_n, .ck (ckref), .run, .acquire, .load, .clear, .preset, .preset_word (preset_l),
    .cal_limit, .slip_inject (1'b0), .slow_load, .fire_stop (1'b0),
    .valid (valid_l), .overflow (overflow_l), .short_count (short_l), .slip (slip_l),
    .calfail (calfail_l), .held (held_l), .loads (loads_l)
  );

  assign ref_fault = overflow_h || overflow_l;

  // repl_en and bypass act inside the core only; the bench checks them at CTRL.
  logic unused;
  assign unused = repl_en ^ bypass;

endmodule
