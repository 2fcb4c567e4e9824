`timescale 1ps/1fs
// Estrel DLL model: the real-number core closed around CTRL.
module estrel_model #(parameter int K_PICK = 14) (
  input  logic        ckref,
  input  logic        rst_n,
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        ckdll,
  output logic        clk_half,
  output logic        lock,
  output logic        ref_fault
);

  logic ck, run, acquire, load, repl_en, bypass, clear, ctrl_lock;
  logic valid_h, valid_l, overflow_h, overflow_l, short_h, short_l;
  logic slip_h, slip_l, calfail_h, calfail_l;
  logic [13:0] held_h, held_l;
  logic preset;
  logic [13:0] preset_h, preset_l;

  estrel_core_model #(.K_PICK(K_PICK)) core (
    .ckref, .rst_n, .run, .acquire, .load, .repl_en, .bypass, .clear,
    .preset, .preset_h, .preset_l, .ck, .clk_half, .ckdll,
    .valid_h, .valid_l, .overflow_h, .overflow_l, .short_h, .short_l,
    .slip_h, .slip_l, .calfail_h, .calfail_l, .held_h, .held_l, .ref_fault
  );

  estrel_ctrl ctrl (
    .clk_half, .rst_n, .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .run, .acquire, .load, .repl_en, .bypass, .clear, .preset, .preset_h, .preset_l,
    .lock_flag(ctrl_lock),
    .valid_h, .valid_l, .overflow_h, .overflow_l, .short_h, .short_l,
    .slip_h, .slip_l, .calfail_h, .calfail_l, .held_h, .held_l
  );

  // A stopped reference drops lock without clk_half.
  assign lock = ctrl_lock & ~ref_fault;

endmodule
