// d_cosim wrapper of CTRL, its scripted host and both halves' core logic for the loop bench.
`timescale 1ps/1ps

module loop_logic_cosim (
  input  logic [1:0]  clocks,     // {clk_half, rst_n}
  input  logic [23:0] core_h,     // {posclk, strobe, taps[2:0], parity, count[4:0], overflow, fired, tdc_q[7:0], sar_f[2:0]}
  input  logic [23:0] core_l,
  output logic [7:0]  control,    // {run, acquire, load, repl_en, bypass, clear, preset, lock_flag}
  output logic [27:0] target_h,   // {held_period, held_tap, live_period, live_tap, d_main, f_main}
  output logic [7:0]  status_h,   // {d_repl, valid, short, slip, overflow_flag, calfail}
  output logic [27:0] target_l,
  output logic [7:0]  status_l
);

  logic        clk_half, rst_n;
  logic        reg_en, reg_we;
  logic [1:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [13:0] preset_h, preset_l;
  logic        run, acquire, load, repl_en, bypass, clear, preset, lock_flag;

  logic        valid_h, short_h, slip_h, overflow_h, calfail_h;
  logic        valid_l, short_l, slip_l, overflow_l, calfail_l;
  logic [4:0]  held_period_h, held_period_l;
  logic [5:0]  held_tap_h, held_tap_l;
  logic [2:0]  d_main_h, d_main_l, f_main_h, f_main_l;

  assign {clk_half, rst_n} = clocks;
  assign control = {run, acquire, load, repl_en, bypass, clear, preset, lock_flag};

  // HOST AND CTRL
  ctrl_host host (
    .clk_half, .rst_n,
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata
  );

  // CODE_H and CODE_L read the bank's codes. The held position is not brought out of the core
  // logic yet, so its field reads zero.
  estrel_ctrl ctrl (
    .clk_half, .rst_n,
    .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .run, .acquire, .load, .repl_en, .bypass, .clear, .preset,
    .preset_h, .preset_l, .lock_flag,
    .valid_h, .valid_l,
    .overflow_h, .overflow_l,
    .short_h, .short_l,
    .slip_h, .slip_l,
    .calfail_h, .calfail_l,
    .held_h ({f_main_h, d_main_h, 8'd0}),
    .held_l ({f_main_l, d_main_l, 8'd0})
  );

  // The transistor loop starts BIAS at its operating point, so CTRL's start-up hold-off is set to its
  // end from time zero and the host's write on edge 3 is taken. It is forced, because the synchronized
  // reset would clear a preset count on edges 1 and 2.
  initial force ctrl.holdoff_count = 6'(ctrl.HOLDOFF);

  // CORE LOGIC OF EACH HALF
  half_logic half_h (
    .rst_n, .acquire, .load, .clear,
    .posclk   (core_h[23]),
    .strobe   (core_h[22]),
    .taps     (core_h[21:19]),
    .parity   (core_h[18]),
    .count    (core_h[17:13]),
    .overflow (core_h[12]),
    .fired    (core_h[11]),
    .tdc_q    (core_h[10:3]),
    .sar_f    (core_h[2:0]),
    .held_period (held_period_h),
    .held_tap    (held_tap_h),
    .live_period (target_h[16:12]),
    .live_tap    (target_h[11:6]),
    .d_main      (d_main_h),
    .f_main      (f_main_h),
    .d_repl      (status_h[7:5]),
    .valid       (valid_h),
    .short       (short_h),
    .slip        (slip_h),
    .overflow_flag (overflow_h),
    .calfail     (calfail_h)
  );

  half_logic half_l (
    .rst_n, .acquire, .load, .clear,
    .posclk   (core_l[23]),
    .strobe   (core_l[22]),
    .taps     (core_l[21:19]),
    .parity   (core_l[18]),
    .count    (core_l[17:13]),
    .overflow (core_l[12]),
    .fired    (core_l[11]),
    .tdc_q    (core_l[10:3]),
    .sar_f    (core_l[2:0]),
    .held_period (held_period_l),
    .held_tap    (held_tap_l),
    .live_period (target_l[16:12]),
    .live_tap    (target_l[11:6]),
    .d_main      (d_main_l),
    .f_main      (f_main_l),
    .d_repl      (status_l[7:5]),
    .valid       (valid_l),
    .short       (short_l),
    .slip        (slip_l),
    .overflow_flag (overflow_l),
    .calfail     (calfail_l)
  );

  assign target_h[27:23] = held_period_h;
  assign target_h[22:17] = held_tap_h;
  assign target_h[5:0]   = {d_main_h, f_main_h};
  assign target_l[27:23] = held_period_l;
  assign target_l[22:17] = held_tap_l;
  assign target_l[5:0]   = {d_main_l, f_main_l};
  assign status_h[4:0]   = {valid_h, short_h, slip_h, overflow_h, calfail_h};
  assign status_l[4:0]   = {valid_l, short_l, slip_l, overflow_l, calfail_l};

endmodule
