// Behavioural stand-in of one ring half, its state machine and its bank, for the CTRL logic bench.
`timescale 1ps/1ps

module ctrl_standin_half #(
  parameter bit  LOW          = 1'b0,   // 0 traces the high phase (H), 1 the low phase (L)
  parameter real T_OSC        = 450.0,  // ring period, ps
  parameter int  PERIODS_MAX  = 32,     // counter length K
  parameter int  PICK         = 11,     // k
  parameter int  ACQ_WINDOWS  = 5,      // live position, a window for the registered target, D, F, bank load
  parameter real STATUS_DELAY = 600.0,  // status change after ck falls, ps
  parameter real POSCLK_DELAY = 800.0   // window close to posclk, ps
) (
  input  logic        rst_n,
  input  logic        ck,
  input  logic        run,
  input  logic        acquire,
  input  logic        load,
  input  logic        clear,
  input  logic        preset,
  input  logic [13:0] preset_word,
  input  logic        cal_limit,        // the code generator runs off its range in every acquisition
  input  logic        slip_inject,      // a rising edge makes the next window a slip
  input  logic        slow_load,        // one more window before the bank load, as in the earlier core logic
  input  logic        fire_stop,        // the held pick stops firing: each window a slip, valid low
  output logic        valid,
  output logic        overflow,
  output logic        short_count,
  output logic        slip,
  output logic        calfail,
  output logic [13:0] held,
  output int          loads             // bank reloads on refresh requests
);

  localparam real STEP = T_OSC / 6.0;

  logic    window_open;
  realtime t_open;
  int      periods;
  int      stage;                       // 0 idle, then windows into the acquisition
  int      far_windows;
  int      preset_windows;              // windows left before a preset set has fired
  logic    acquire_seen, load_seen, preset_seen, slip_seen;
  logic    result_ready;
  logic    next_valid, next_short, next_slip, next_calfail;
  logic [13:0] next_held;
  logic    window_long;
  logic    extra_window;
  logic    posclk = 1'b0;
  logic    overflow_raw, overflow_toggle, overflow_ack, overflow_sticky, clear_now;

  initial begin
    window_open  = 1'b0;
    t_open       = 0;
    periods      = 0;
    stage        = 0;
    far_windows  = 0;
    preset_windows = 0;
    acquire_seen = 1'b0;
    load_seen    = 1'b0;
    preset_seen  = 1'b0;
    slip_seen    = 1'b0;
    result_ready = 1'b0;
    next_valid   = 1'b0;
    next_short   = 1'b0;
    next_slip    = 1'b0;
    next_calfail = 1'b0;
    next_held    = 14'd0;
    window_long  = 1'b0;
    extra_window = 1'b0;
    valid        = 1'b0;
    short_count  = 1'b0;
    slip         = 1'b0;
    calfail      = 1'b0;
    held         = 14'd0;
    loads        = 0;
  end

  // REQUESTS FROM CTRL
  // valid drops only with the third window after acquire, as in a core whose rings were stopped, so
  // the bench sees a stale valid for up to two clk_half edges after every acquire. A preset drops
  // valid with the next window and raises it with the third, once the preset set has fired.
  always @(posedge acquire) acquire_seen = 1'b1;

  always @(posedge preset) preset_seen = 1'b1;

  always @(posedge load) load_seen = 1'b1;
  always @(posedge slip_inject) slip_seen = 1'b1;

  // SET-ONLY LATCHES
  always @(posedge clear) begin
    short_count = 1'b0;
    slip        = 1'b0;
  end

  // OVERFLOW
  // As in the ring and the core logic: the ring's latch comes up set at power-up and is cleared
  // by the ring just after each posclk, a toggle catches every rise, and the core's sticky copy
  // holds the flag until a posclk that sees clear (taken at the posclk before).
  initial begin
    overflow_raw    = 1'b1;
    overflow_toggle = 1'b0;
    overflow_ack    = 1'b0;
    overflow_sticky = 1'b0;
    clear_now       = 1'b0;
  end

  always @(negedge rst_n) begin
    overflow_toggle = 1'b0;
    overflow_ack    = 1'b0;
    overflow_sticky = 1'b0;
    clear_now       = 1'b0;
  end

  always @(posedge overflow_raw) if (rst_n) overflow_toggle = !overflow_toggle;

  always @(posclk) begin
    logic sticky_next;
    if ($realtime > 0.0) begin
      if (rst_n) begin
        sticky_next = (overflow_toggle ^ overflow_ack) || overflow_raw || (overflow_sticky && !clear_now);
        if (overflow_sticky) overflow_ack = overflow_toggle;
        overflow_sticky = sticky_next;
        clear_now       = clear;
      end
      overflow_raw = 1'b0;
    end
  end

  assign overflow = overflow_sticky || (overflow_toggle ^ overflow_ack) || overflow_raw;

  // WINDOWS
  // run is read when the window opens; it moves just after ck rises, so a half that opens on that edge
  // takes it one window later, which is the retiming the core does while the half is gated.
  always @(ck) begin
    if (ck ^ LOW) begin
      if (run) begin
        window_open = 1'b1;
        t_open      = $realtime;
        periods     = 0;
      end
    end else if (window_open) begin
      window_open = 1'b0;
      window_long = periods >= PERIODS_MAX;
      close_window($realtime - t_open);
      posclk <= #(POSCLK_DELAY) !posclk;
    end
  end

  // The counter overflows inside a long window, with no ck edge, and the latch holds it. Counting on
  // a free tick is late by up to one period, which the flag does not mind.
  initial forever begin
    #(T_OSC);
    if (window_open) begin
      periods = periods + 1;
      if (periods >= PERIODS_MAX) overflow_raw = 1'b1;
    end
  end

  task automatic close_window(input realtime length);
    int position;
    position = int'($floor(length / STEP));

    next_short = position < PICK + 2;
    next_slip  = 1'b0;
    next_held  = held;
    next_valid = valid;
    next_calfail = calfail;

    // An overflowed window is not used, so acquisition waits for the next one.
    if (acquire_seen) begin
      acquire_seen = 1'b0;
      preset_windows = 0;
      extra_window = slow_load;
      stage        = 1;
      far_windows  = 0;
      next_calfail = 1'b0;
    end else if (preset_seen) begin
      preset_seen = 1'b0;
      stage       = ACQ_WINDOWS;
      next_held   = preset_word;
      next_valid  = 1'b0;
      far_windows = 0;
      preset_windows = 2;
    end else if (window_long) begin
      next_held = held;
    end else if (stage > 0 && stage < ACQ_WINDOWS) begin
      if (extra_window && stage == 2) extra_window = 1'b0;
      else                            stage = stage + 1;
      if (stage > 2) next_valid = 1'b0;
      if (stage == ACQ_WINDOWS - 1 && cal_limit) next_calfail = 1'b1;
      if (stage == ACQ_WINDOWS) begin
        next_held  = {6'd0, 8'(position)};
        next_valid = 1'b1;
      end
    end else if (stage == ACQ_WINDOWS && preset_windows > 0) begin
      preset_windows = preset_windows - 1;
      if (preset_windows == 0) next_valid = 1'b1;
    end else if (stage == ACQ_WINDOWS && fire_stop) begin
      next_slip  = 1'b1;
      next_valid = 1'b0;
    end else if (stage == ACQ_WINDOWS) begin
      next_valid = 1'b1;
      if (position < int'(held[7:0]) - PICK) begin
        next_slip = 1'b1;
      end else if (position >= int'(held[7:0]) + 2 || position <= int'(held[7:0]) - 2) begin
        far_windows = far_windows + 1;
        if (far_windows >= 2) next_slip = 1'b1;
      end else begin
        far_windows = 0;
      end
      if (load_seen) begin
        load_seen = 1'b0;
        next_held = {6'd0, 8'(position)};
        loads     = loads + 1;
      end
    end

    if (slip_seen) begin
      slip_seen = 1'b0;
      next_slip = 1'b1;
    end

    result_ready = 1'b1;
  endtask

  // STATUS
  // H closes on ck falling and reports after STATUS_DELAY; L closes on ck rising and is retimed to
  // the next ck falling, so both halves change away from the clk_half edge.
  always @(negedge ck) begin
    #(STATUS_DELAY);
    if (result_ready) begin
      result_ready = 1'b0;
      valid   = next_valid;
      calfail = next_calfail;
      held    = next_held;
      if (!clear) begin
        if (next_short) short_count = 1'b1;
        if (next_slip)  slip        = 1'b1;
      end
    end
  end

endmodule
