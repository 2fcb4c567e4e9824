`timescale 1ps/1fs
// Estrel core with real-number block models around the real per-half logic.
module estrel_core_model #(parameter int K_PICK = 14) (
  input  logic ckref,
  input  logic rst_n,
  input  logic run,
  input  logic acquire,
  input  logic load,
  input  logic repl_en,
  input  logic bypass,
  input  logic clear,
  input  logic preset,
  input  logic [13:0] preset_h,               // {F, D, position}
  input  logic [13:0] preset_l,
  output logic ck,
  output logic clk_half,
  output logic ckdll,
  output logic valid_h,
  output logic valid_l,
  output logic overflow_h,
  output logic overflow_l,
  output logic short_h,
  output logic short_l,
  output logic slip_h,
  output logic slip_l,
  output logic calfail_h,
  output logic calfail_l,
  output logic [13:0] held_h,                 // {F, D, position}
  output logic [13:0] held_l,
  output logic ref_fault
);

  logic ckb, gate_h, gate_l;
  logic comb_out;

  // Half index 0 is H (runs while ck is high, closes on ck falling), 1 is L.
  logic [4:0] held_period [2];
  logic [5:0] held_tap [2];
  logic [4:0] live_period [2];
  logic [5:0] live_tap [2];
  logic       pick_held [2];
  logic       pick_live [2];
  logic [2:0] taps [2];
  logic       parity [2];
  logic [4:0] count [2];
  logic       ring_overflow [2];
  logic       fired [2];
  logic       posclk [2];
  logic       strobe [2];
  logic [7:0] tdc_q [2];
  logic [2:0] sar_f [2];
  logic [2:0] d_main [2];
  logic [2:0] f_main [2];
  logic [2:0] d_repl [2];
  logic       sel_out [2];
  logic       mix_out [2];
  logic       valid [2];
  logic       short_flag [2];
  logic       slip [2];
  logic       overflow_flag [2];
  logic       calfail [2];
  logic       gate [2];
  logic       close [2];
  logic [13:0] preset_word [2];
  logic [7:0] held_position [2];

  assign gate[0] = gate_h;
  assign gate[1] = gate_l;
  assign close[0] = ckb;
  assign close[1] = ck;
  assign preset_word[0] = preset_h;
  assign preset_word[1] = preset_l;

  // REFERENCE
  refbuf_model refbuf (
    .ckref, .run, .ck, .ckb, .clk_half, .gate_h, .gate_l
  );

  // HALVES
  for (genvar half = 0; half < 2; half++) begin : halves
    ring_half_model #(.HALF(half)) ring (
      .gate(gate[half]),
      .held_period(held_period[half]), .held_tap(held_tap[half]),
      .live_period(live_period[half]), .live_tap(live_tap[half]),
      .pick_held(pick_held[half]), .pick_live(pick_live[half]),
      .taps(taps[half]), .parity(parity[half]), .count(count[half]),
      .overflow(ring_overflow[half]), .fired(fired[half]), .posclk(posclk[half])
    );

    half_clocks_model clocks (.posclk(posclk[half]), .strobe(strobe[half]));

    half_logic #(.K_PICK(K_PICK)) logic_unit (
      .rst_n, .posclk(posclk[half]), .strobe(strobe[half]),
      .taps(taps[half]), .parity(parity[half]), .count(count[half]),
      .overflow(ring_overflow[half]), .fired(fired[half]),
      .tdc_q(tdc_q[half]), .sar_f(sar_f[half]),
      .acquire, .load, .clear, .preset,
      .preset_position(preset_word[half][7:0]), .preset_d(preset_word[half][10:8]),
      .preset_f(preset_word[half][13:11]),
      .held_period(held_period[half]), .held_tap(held_tap[half]),
      .live_period(live_period[half]), .live_tap(live_tap[half]),
      .d_main(d_main[half]), .f_main(f_main[half]), .d_repl(d_repl[half]),
      .held_position(held_position[half]),
      .valid(valid[half]), .short(short_flag[half]), .slip(slip[half]),
      .overflow_flag(overflow_flag[half]), .calfail(calfail[half])
    );

    sel_model #(.HALF(half)) sel (.in(pick_held[half]), .d(d_main[half]), .out(sel_out[half]));
    mix_model #(.HALF(half)) mix (.in(sel_out[half]), .f(f_main[half]), .out(mix_out[half]));

    repl1_model #(.HALF(half)) repl1 (
      .pick(pick_live[half]), .close(close[half]), .enable(repl_en), .q(tdc_q[half])
    );
    repl2_model #(.HALF(half)) repl2 (
      .pick(pick_live[half]), .close(close[half]), .enable(repl_en), .d(d_repl[half]),
      .f(sar_f[half])
    );
  end

  // OUTPUT
  comb_model comb (.set_in(mix_out[1]), .clr_in(mix_out[0]), .out(comb_out));
  drv_model drv (.comb_in(comb_out), .ck, .bypass, .ckdll);

  // FLAGS
  // ref_fault is set straight from either ring's overflow and needs no clock.
  initial ref_fault = 1'b0;
  always_latch
    if (ring_overflow[0] || ring_overflow[1]) ref_fault = 1'b1;
    else if (clear) ref_fault = 1'b0;

  // STATUS TO CTRL
  // The L half's status changes just after ck rises, next to the clk_half edge, so it is
  // retimed to ck falling like the H half's.
  logic [4:0] status_l;

  always @(negedge ck) status_l <= {valid[1], overflow_flag[1], short_flag[1], slip[1], calfail[1]};

  assign valid_h = valid[0];
  assign overflow_h = overflow_flag[0];
  assign short_h = short_flag[0];
  assign slip_h = slip[0];
  assign calfail_h = calfail[0];
  assign {valid_l, overflow_l, short_l, slip_l, calfail_l} = status_l;

  // HELD WORDS
  assign held_h = {f_main[0], d_main[0], held_position[0]};
  assign held_l = {f_main[1], d_main[1], held_position[1]};

endmodule
