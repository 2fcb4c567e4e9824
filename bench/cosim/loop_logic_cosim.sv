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

  // LOCKED START
  // With +locked_edge=N the logic is put in lock on the Nth clk_half edge after reset: each half
  // holds the set given by +periods_h, +phase_h, +period_h, +tap_h, +d_h and +f_h (and _l), CTRL is in
  // track with lock set and bypass low, and its refresh count is +refresh_count. The ring start
  // keeps its usual clear and overflow blank, and the first two windows are not checked for a slip,
  // as after a bank move. Nothing of this is in the product; it only shortens the bench.
  // The logic cannot see the corner, so a deck that holds the sets of every corner (+corner_sets)
  // releases reset at a time of its own for each, and the sets ending in _ss, _ff or _tt are taken
  // by that time (0.2, 0.35 and 0.5 ns, seen about 40 ps later).
  int locked_edge, refresh_start;
  string corner;
  int periods_start [2], phase_start [2], period_start [2], tap_start [2], d_start [2], f_start [2];
  logic locked_start;

  function automatic int need_plusarg(input string name);
    int value;
    if (corner != "") name = {name, "_", corner};
    if (!$value$plusargs({name, "=%d"}, value)) begin
      $display("loop_logic: locked start needs +%s", name);
      $finish;
    end
    return value;
  endfunction

  initial begin
    locked_start = $value$plusargs("locked_edge=%d", locked_edge);
    corner = "";
    if (locked_start) refresh_start = need_plusarg("refresh_count");
    if (locked_start && $test$plusargs("corner_sets")) begin
      @(posedge rst_n);
      corner = $time < 315 ? "ss" : ($time < 465 ? "ff" : "tt");
      $display("loop_logic: sets of corner %s, reset released at %0t ps", corner, $time);
    end
    if (locked_start) begin
      periods_start[0]  = need_plusarg("periods_h");
      phase_start[0]    = need_plusarg("phase_h");
      period_start[0]   = need_plusarg("period_h");
      tap_start[0]      = need_plusarg("tap_h");
      d_start[0]        = need_plusarg("d_h");
      f_start[0]        = need_plusarg("f_h");
      periods_start[1]  = need_plusarg("periods_l");
      phase_start[1]    = need_plusarg("phase_l");
      period_start[1]   = need_plusarg("period_l");
      tap_start[1]      = need_plusarg("tap_l");
      d_start[1]        = need_plusarg("d_l");
      f_start[1]        = need_plusarg("f_l");
      for (int edge_count = 0; edge_count < locked_edge; ) begin
        @(posedge clk_half);
        if (rst_n === 1'b1) edge_count++;
      end
      #1;
      ctrl.reset_sync      = 2'b11;
      ctrl.en              = 1'b1;
      ctrl.mode            = 2'd3;
      ctrl.track           = 4'd0;
      ctrl.run_tail        = 1'b0;
      ctrl.waking          = 2'd3;
      ctrl.overflow_h_sync = 2'b00;
      ctrl.overflow_l_sync = 2'b00;
      ctrl.dropped_h       = 1'b1;
      ctrl.dropped_l       = 1'b1;
      ctrl.settle          = 2'd3;
      ctrl.acquire         = 1'b0;
      ctrl.preset          = 1'b0;
      ctrl.clear           = 1'b1;
      ctrl.lock_rising     = 1'b1;
      ctrl.lock_falling    = 1'b0;
      ctrl.lock_settled    = 1'b1;
      ctrl.valid_rise      = 1'b1;
      ctrl.valid_early     = 1'b1;
      ctrl.valid_seen      = 1'b1;
      ctrl.refresh_count   = 8'(refresh_start);
      ctrl.load            = 1'b0;
      ctrl.repl_en         = 1'b0;
      hold_set(0);
      hold_set(1);
      $display("loop_logic: locked start at %0t ps", $time);
    end
  end

  task automatic hold_set(input int side);
    logic [7:0] position;
    position = {5'(periods_start[side]), 3'(phase_start[side])};
    if (side == 0) begin
      half_h.held_valid      = 1'b1;
      half_h.held_fired      = 1'b1;
      half_h.held_periods    = position[7:3];
      half_h.held_phase      = position[2:0];
      half_h.position_held   = 8'(6 * position[7:3] + position[2:0]);
      half_h.shadow_position = position;
      half_h.shadow_period   = 5'(period_start[side]);
      half_h.shadow_tap      = 6'(tap_start[side]);
      half_h.shadow_d        = 3'(d_start[side]);
      half_h.shadow_f        = 3'(f_start[side]);
      half_h.held_position   = position;
      half_h.held_period     = 5'(period_start[side]);
      half_h.held_tap        = 6'(tap_start[side]);
      half_h.d_main          = 3'(d_start[side]);
      half_h.f_main          = 3'(f_start[side]);
      half_h.d_code          = 3'(d_start[side]);
      half_h.valid           = 1'b1;
      half_h.bank_changed    = 1'b1;
      half_h.bank_settling   = 1'b1;
    end else begin
      half_l.held_valid      = 1'b1;
      half_l.held_fired      = 1'b1;
      half_l.held_periods    = position[7:3];
      half_l.held_phase      = position[2:0];
      half_l.position_held   = 8'(6 * position[7:3] + position[2:0]);
      half_l.shadow_position = position;
      half_l.shadow_period   = 5'(period_start[side]);
      half_l.shadow_tap      = 6'(tap_start[side]);
      half_l.shadow_d        = 3'(d_start[side]);
      half_l.shadow_f        = 3'(f_start[side]);
      half_l.held_position   = position;
      half_l.held_period     = 5'(period_start[side]);
      half_l.held_tap        = 6'(tap_start[side]);
      half_l.d_main          = 3'(d_start[side]);
      half_l.f_main          = 3'(f_start[side]);
      half_l.d_code          = 3'(d_start[side]);
      half_l.valid           = 1'b1;
      half_l.bank_changed    = 1'b1;
      half_l.bank_settling   = 1'b1;
    end
  endtask

  // WINDOW TRACE
  // In a locked start every window's position is printed with the held one, for the count check.
  always @(posedge core_h[23])
    if (locked_start) #2 $display("loop_logic: window_h position %0d held %0d usable %b fired %b at %0t ps",
                                  half_h.position_now, half_h.position_held, half_h.usable, half_h.window_fired, $time);

  always @(posedge core_l[23])
    if (locked_start) #2 $display("loop_logic: window_l position %0d held %0d usable %b fired %b at %0t ps",
                                  half_l.position_now, half_l.position_held, half_l.usable, half_l.window_fired, $time);

  // BANK TRACE
  // Each half's bank is printed whenever it changes, for the bench log and for the locked start.
  always @(held_period_h, held_tap_h, d_main_h, f_main_h, valid_h)
    if (rst_n === 1'b1)
      $display("loop_logic: bank_h periods %0d phase %0d period %0d tap %b d %0d f %0d valid %b at %0t ps",
               half_h.held_position[7:3], half_h.held_position[2:0], held_period_h, held_tap_h, d_main_h, f_main_h, valid_h, $time);

  always @(held_period_l, held_tap_l, d_main_l, f_main_l, valid_l)
    if (rst_n === 1'b1)
      $display("loop_logic: bank_l periods %0d phase %0d period %0d tap %b d %0d f %0d valid %b at %0t ps",
               half_l.held_position[7:3], half_l.held_position[2:0], held_period_l, held_tap_l, d_main_l, f_main_l, valid_l, $time);

  always @(posedge load)
    $display("loop_logic: load at %0t ps", $time);

  assign target_h[27:23] = held_period_h;
  assign target_h[22:17] = held_tap_h;
  assign target_h[5:0]   = {d_main_h, f_main_h};
  assign target_l[27:23] = held_period_l;
  assign target_l[22:17] = held_tap_l;
  assign target_l[5:0]   = {d_main_l, f_main_l};
  assign status_h[4:0]   = {valid_h, short_h, slip_h, overflow_h, calfail_h};
  assign status_l[4:0]   = {valid_l, short_l, slip_l, overflow_l, calfail_l};

endmodule
