// Estrel control: start-up sequencer, modes, lock flag, flag sampling and register block on clk_half.
module estrel_ctrl #(
  parameter int unsigned LOCK_BLANK = 1,  // clk_half cycles after acquire or preset in which valid is ignored
  parameter int unsigned REPL_LEAD  = 3,  // clk_half cycles of replica run ending with each refresh
  parameter int unsigned HOLDOFF    = 48  // clk_half edges after the synchronizer in which writes are ignored, at most 63
) (
  input  logic        clk_half,
  input  logic        rst_n,

  // REGISTER PORT
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // TO THE CORE
  output logic        run,
  output logic        acquire,
  output logic        load,
  output logic        repl_en,
  output logic        bypass,
  output logic        clear,
  output logic        preset,
  output logic [13:0] preset_h,    // {F, D, position}
  output logic [13:0] preset_l,
  output logic        lock_flag,   // gated by the core's latches outside this block

  // FROM THE CORE
  input  logic        valid_h,
  input  logic        valid_l,
  input  logic        overflow_h,
  input  logic        overflow_l,
  input  logic        short_h,
  input  logic        short_l,
  input  logic        slip_h,
  input  logic        slip_l,
  input  logic        calfail_h,
  input  logic        calfail_l,
  input  logic [13:0] held_h,
  input  logic [13:0] held_l
);

  // REGISTER MAP
  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_STATUS = 2'd1;
  localparam logic [1:0] ADDR_CODE_H = 2'd2;
  localparam logic [1:0] ADDR_CODE_L = 2'd3;

  localparam logic [1:0] MODE_BYPASS = 2'd0;
  localparam logic [1:0] MODE_LOCK   = 2'd1;
  localparam logic [1:0] MODE_HOLD   = 2'd2;
  localparam logic [1:0] MODE_TRACK  = 2'd3;

  localparam int unsigned CTRL_EN     = 0;
  localparam int unsigned CTRL_PRESET = 3;
  localparam int unsigned CTRL_CLEAR  = 4;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // START-UP HOLD-OFF
  // BIAS started from rest comes within 1% 364 ns after the supply ramp starts (ss), and rst_n may
  // be released at power-up. Writes are ignored for HOLDOFF edges after the synchronizer, so the
  // first write is taken on edge 51, at least 500 ns after the release at 200 MHz and 1 us at
  // 100 MHz. The 136 ns left at 200 MHz is kept for a supply ramp slower than the bench's 10 ns.
  logic [5:0] holdoff_count;
  logic       ready;

  assign ready = holdoff_count == 6'(HOLDOFF);

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n)    holdoff_count <= 6'd0;
    else if (!ready) holdoff_count <= holdoff_count + 6'd1;

  // REGISTER WRITES
  logic       en;
  logic [1:0] mode;
  logic [3:0] track;
  logic       write_taken, write_ctrl, write_code_h, write_code_l, read_access;

  assign write_taken  = ready && reg_en && reg_we;
  assign write_ctrl   = write_taken && reg_addr == ADDR_CTRL;
  assign write_code_h = write_taken && reg_addr == ADDR_CODE_H;
  assign write_code_l = write_taken && reg_addr == ADDR_CODE_L;
  assign read_access  = reg_en && !reg_we;

  logic       en_next;
  logic [1:0] mode_next;

  assign en_next   = write_ctrl ? reg_wdata[CTRL_EN] : en;
  assign mode_next = write_ctrl ? reg_wdata[2:1] : mode;

  // CTRL REGISTER
  // run rises with en itself, on the very edge that writes it.
  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      en    <= 1'b0;
      mode  <= MODE_BYPASS;
      track <= 4'd0;
    end else if (write_ctrl) begin
      en    <= reg_wdata[CTRL_EN];
      mode  <= reg_wdata[2:1];
      track <= reg_wdata[11:8];
    end

  // Disabling keeps the rings running one more clk_half cycle, so the output multiplexer reaches the
  // reference in a low phase before COMB stops. Enabling is not delayed.
  logic run_tail;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) run_tail <= 1'b0;
    else          run_tail <= en && !en_next;

  assign run = en || run_tail;

  // RING START
  // The overflow flags seen when the rings start are stale: the ring's latch comes up set, and
  // the core keeps its flags through a disable. clear is held over each half's first posclk, so
  // the core drops a stale flag by its second posclk, 2.5 ck cycles after the enabling edge.
  // Overflow is ignored until the next sample has passed both synchronizer flops, three rising
  // edges in all. A real overflow is set-dominant in the core and is still seen then.
  logic       rings_start;
  logic [1:0] waking;
  logic       flags_blank;

  assign rings_start = en_next && !run;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n)            waking <= 2'd0;
    else if (rings_start)    waking <= 2'd3;
    else if (waking != 2'd0) waking <= waking - 2'd1;

  assign flags_blank = waking != 2'd0;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      preset_h <= '0;
      preset_l <= '0;
    end else begin
      if (write_code_h) preset_h <= reg_wdata[13:0];
      if (write_code_l) preset_l <= reg_wdata[13:0];
    end

  // MODE DECODE
  logic active, active_next, locking, locking_next, holding, holding_next;

  assign active       = en && mode != MODE_BYPASS;
  assign active_next  = en_next && mode_next != MODE_BYPASS;
  assign locking      = en && (mode == MODE_LOCK || mode == MODE_TRACK);
  assign locking_next = en_next && (mode_next == MODE_LOCK || mode_next == MODE_TRACK);
  assign holding      = en && mode == MODE_HOLD;
  assign holding_next = en_next && mode_next == MODE_HOLD;

  // FLAG SAMPLING
  // Status moves only after ck falls (the core retimes L there), so it is read directly. Overflow can
  // set anywhere in a long window and goes through two flops. A sample taken before a clear then
  // restarts acquisition a second time, which is harmless while the reference is out of range.
  logic [1:0] overflow_h_sync, overflow_l_sync;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      overflow_h_sync <= 2'b00;
      overflow_l_sync <= 2'b00;
    end else begin
      overflow_h_sync <= {overflow_h_sync[0], overflow_h};
      overflow_l_sync <= {overflow_l_sync[0], overflow_l};
    end

  logic range_lo_h_now, range_lo_l_now, range_hi_h_now, range_hi_l_now, slip_now, calfail_now, fault;

  assign range_lo_h_now = active && overflow_h_sync[1] && !flags_blank;
  assign range_lo_l_now = active && overflow_l_sync[1] && !flags_blank;
  assign range_hi_h_now = active && short_h;
  assign range_hi_l_now = active && short_l;
  assign slip_now       = active && (slip_h || slip_l);
  assign calfail_now    = active && (calfail_h || calfail_l);
  assign fault = range_lo_h_now || range_lo_l_now || range_hi_h_now || range_hi_l_now || slip_now || calfail_now;

  // SEQUENCER
  logic       preset_next, acquire_next, clear_request;
  logic [1:0] settle;
  logic       fresh, valid_ok;

  assign preset_next   = write_ctrl && reg_wdata[CTRL_PRESET] && holding_next;
  assign clear_request = write_ctrl && reg_wdata[CTRL_CLEAR];

  // Entering lock or track acquires, except from a locked hold, and so does any flag while locking.
  assign acquire_next = (locking_next && !locking && !(holding && lock_flag))
                     || (locking_next && locking && fault);

  // The core drops valid on acquire and preset, but may take up to LOCK_BLANK cycles to do so.
  // Each half's valid must also have been seen low once, because a half whose rings were stopped
  // keeps its old set until its first windows have run, which can take two clk_half cycles, and
  // a preset set is valid only once a window has fired it.
  logic dropped_h, dropped_l;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      dropped_h <= 1'b1;
      dropped_l <= 1'b1;
    end else if ((acquire_next && !acquire) || preset_next) begin   // the core starts on the rising edge only
      dropped_h <= 1'b0;
      dropped_l <= 1'b0;
    end else begin
      dropped_h <= dropped_h || !valid_h;
      dropped_l <= dropped_l || !valid_l;
    end

  assign fresh    = settle >= 2'(LOCK_BLANK) && dropped_h && dropped_l;
  assign valid_ok = valid_h && valid_l && fresh;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n)                          settle <= 2'd0;
    else if (acquire_next || preset_next)  settle <= 2'd0;
    else if (settle != 2'd3)               settle <= settle + 2'd1;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      acquire <= 1'b0;
      preset  <= 1'b0;
      clear   <= 1'b1;
    end else begin
      acquire <= acquire_next;
      preset  <= preset_next;
      clear   <= !active_next || fault || rings_start;
    end

  // LOCK FLAG
  logic lock_next, lock_rise, lock_rising, lock_falling, lock_settled, lock_early;
  logic valid_seen, valid_seen_next, valid_early, valid_rise;

  always_comb begin
    lock_next = lock_flag;
    if (fault)
      lock_next = 1'b0;
    else if (locking && !lock_flag && valid_ok && !bypass)   // DRV has left the reference
      lock_next = 1'b1;
    if (!(locking_next || holding_next) || acquire_next || preset_next)
      lock_next = 1'b0;
  end

  // When bypass has fallen on a rising edge with valid seen there, DRV takes the select on the ck
  // falling edge after it, so lock may rise on the next falling edge of clk_half, a reference cycle
  // sooner. lock_flag is the XOR of a rising-edge and a falling-edge flop, and only one of them
  // changes on each edge, so it cannot glitch. It is dropped on rising edges only.
  assign lock_early = lock_flag || (locking && valid_seen && valid_rise && valid_ok && !fault);
  assign lock_flag  = lock_rising ^ lock_falling;
  assign lock_rise  = lock_next && !lock_settled;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      lock_rising  <= 1'b0;
      lock_settled <= 1'b0;
      valid_rise   <= 1'b0;
    end else begin
      valid_rise   <= valid_ok && !fault;
      lock_rising  <= lock_next ^ lock_falling;
      lock_settled <= lock_next;
    end

  always_ff @(negedge clk_half or negedge reset_n)
    if (!reset_n) lock_falling <= 1'b0;
    else          lock_falling <= lock_early ^ lock_rising;

  // BYPASS
  // bypass falls once both halves hold fresh sets with no flag. It rises when the mode leaves, on
  // the edge that starts an acquisition, and on the rising edge that sees either half without a
  // valid set, because the core raises valid only on a set whose held pick fires and COMB has no
  // edges without one.
  // The falling edge of clk_half is a ck rising edge too, so valid is also taken there. bypass then
  // falls half a clk_half cycle sooner, DRV leaves the reference on the next ck falling edge, and
  // lock can rise on the following rising edge of clk_half.
  logic valid_both, valid_lost, early_allowed;

  assign valid_both = valid_h && valid_l;
  assign valid_lost = (valid_seen || valid_early) && !valid_both;

  always_ff @(negedge clk_half or negedge reset_n)
    if (!reset_n) valid_early <= 1'b0;
    else          valid_early <= active && valid_ok && !fault;

  // A falling-edge release taken before the loss must not hold bypass low past the rising edge
  // that sees the loss, so that bypass rises on rising edges only.
  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) early_allowed <= 1'b1;
    else          early_allowed <= !valid_lost && !acquire_next;

  assign valid_seen_next = active_next && !acquire_next && valid_both &&
                           (valid_seen || valid_early || (active && valid_ok && !fault));

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) valid_seen <= 1'b0;
    else          valid_seen <= valid_seen_next;

  assign bypass = !(valid_seen || (valid_early && early_allowed && active));

  // TRACK REFRESH
  // One load every 8 * (1 + track) clk_half cycles, which is 16 * (1 + track) reference cycles.
  logic [7:0] refresh_count, refresh_interval;
  logic       tracking_next, load_next, repl_next;

  assign refresh_interval = {1'b0, track, 3'b000} + 8'd8;
  assign tracking_next    = en_next && mode_next == MODE_TRACK && lock_next && lock_settled;
  assign load_next        = tracking_next && refresh_count >= refresh_interval - 8'd1;

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n)                        refresh_count <= 8'd0;
    else if (!tracking_next || load_next) refresh_count <= 8'd0;
    else                                 refresh_count <= refresh_count + 8'd1;

  // Replicas run through acquisition, and in track from each load for REPL_LEAD cycles, while the
  // core logic measures D and F.
  assign repl_next = (locking_next && !lock_next)
                  || (tracking_next && (load_next || refresh_count < 8'(REPL_LEAD)));

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      load    <= 1'b0;
      repl_en <= 1'b0;
    end else begin
      load    <= load_next;
      repl_en <= repl_next;
    end

  // STATUS
  logic       range_lo_h, range_lo_l, range_hi_h, range_hi_l, slip, cal_fail;
  logic [7:0] lock_cycles;

  // Range and slip flags hold until the next lock or a clear; cal_fail holds until a clear.
  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      range_lo_h <= 1'b0;
      range_lo_l <= 1'b0;
      range_hi_h <= 1'b0;
      range_hi_l <= 1'b0;
      slip       <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      range_lo_h <= range_lo_h_now || (range_lo_h && !lock_rise && !clear_request);
      range_lo_l <= range_lo_l_now || (range_lo_l && !lock_rise && !clear_request);
      range_hi_h <= range_hi_h_now || (range_hi_h && !lock_rise && !clear_request);
      range_hi_l <= range_hi_l_now || (range_hi_l && !lock_rise && !clear_request);
      slip       <= slip_now       || (slip       && !lock_rise && !clear_request);
      cal_fail   <= calfail_now    || (cal_fail   && !clear_request);
    end

  // Reference cycles from the latest acquire to lock, two per clk_half cycle, saturating.
  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n)                     lock_cycles <= 8'd0;
    else if (acquire_next)            lock_cycles <= 8'd0;
    else if (locking && !lock_settled) lock_cycles <= lock_cycles >= 8'd254 ? 8'd255 : lock_cycles + (lock_flag ? 8'd1 : 8'd2);

  // REGISTER READ
  logic [15:0] ctrl_word, status_word;

  assign ctrl_word   = {4'b0000, track, 5'b00000, mode, en};
  assign status_word = {lock_cycles, ready, cal_fail, slip, range_hi_l, range_hi_h, range_lo_l, range_lo_h, lock_flag};

  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) reg_rdata <= 16'd0;
    else if (read_access)
      case (reg_addr)
        ADDR_CTRL:   reg_rdata <= ctrl_word;
        ADDR_STATUS: reg_rdata <= status_word;
        ADDR_CODE_H: reg_rdata <= {2'b00, held_h};
        ADDR_CODE_L: reg_rdata <= {2'b00, held_l};
      endcase

endmodule
