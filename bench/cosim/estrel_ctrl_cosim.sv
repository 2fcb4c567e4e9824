// d_cosim wrapper of CTRL and its scripted host, with one input vector and width-ordered outputs.
`timescale 1ps/1ps

module estrel_ctrl_cosim (
  input  logic [11:0] core_in,   // {clk_half, rst_n, valid_h, valid_l, overflow_h, overflow_l, short_h, short_l, slip_h, slip_l, calfail_h, calfail_l}
  output logic [7:0]  control,   // {run, acquire, load, repl_en, bypass, clear, preset, lock_flag}
  output logic [27:0] code       // {preset_h, preset_l}
);

  logic        reg_en, reg_we;
  logic [1:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [13:0] preset_h, preset_l;

  // The port order that vlnggen takes from its model is by width, byte-wide before word-wide, so
  // control must stay narrower than code and be declared first for both simulators to agree.
  // CTRL runs its start-up hold-off here, so the host starts on the first edge after it.
  ctrl_host #(.FIRST_WRITE(51)) host (
    .clk_half (core_in[11]),
    .rst_n    (core_in[10]),
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata
  );

  // CODE_H and CODE_L read back zero here: the held words are not brought out of the core yet.
  estrel_ctrl ctrl (
    .clk_half   (core_in[11]),
    .rst_n      (core_in[10]),
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .run        (control[7]),
    .acquire    (control[6]),
    .load       (control[5]),
    .repl_en    (control[4]),
    .bypass     (control[3]),
    .clear      (control[2]),
    .preset     (control[1]),
    .lock_flag  (control[0]),
    .preset_h,
    .preset_l,
    .valid_h    (core_in[9]),
    .valid_l    (core_in[8]),
    .overflow_h (core_in[7]),
    .overflow_l (core_in[6]),
    .short_h    (core_in[5]),
    .short_l    (core_in[4]),
    .slip_h     (core_in[3]),
    .slip_l     (core_in[2]),
    .calfail_h  (core_in[1]),
    .calfail_l  (core_in[0]),
    .held_h     (14'd0),
    .held_l     (14'd0)
  );

  assign code = {preset_h, preset_l};

endmodule
