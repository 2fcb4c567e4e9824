// Core logic of one ring half: position, edge selection, code generators and bank.
`timescale 1ns / 1ps

module half_logic #(
  parameter int K_PICK = 14,
  parameter int RESTART_LIMIT = 4
) (
  input  logic       rst_n,
  input  logic       posclk,
  input  logic       strobe,
  input  logic       acquire,
  input  logic       load,
  input  logic       clear,
  input  logic [2:0] taps,
  input  logic       parity,
  input  logic [4:0] count,
  input  logic       overflow,
  input  logic       fired,
  input  logic [7:0] tdc_q,
  input  logic [2:0] sar_f,
  input  logic       preset = 1'b0,            // left open where no preset is wired
  input  logic [7:0] preset_position = 8'd0,
  input  logic [2:0] preset_d = 3'd0,
  input  logic [2:0] preset_f = 3'd0,
  output logic [4:0] held_period,
  output logic [5:0] held_tap,
  output logic [4:0] live_period,
  output logic [5:0] live_tap,
  output logic [2:0] d_main,
  output logic [2:0] f_main,
  output logic [2:0] d_repl,
  output logic [7:0] held_position,
  output logic       valid,
  output logic       busy,             // a measurement is running and needs the replicas
  /* verilator lint_off SYMRSVDWORD */
  output logic       short,
  /* verilator lint_on SYMRSVDWORD */
  output logic       slip,
  output logic       overflow_flag,
  output logic       calfail
);

  // Positions are kept as (periods, phase) with P = 6 * periods + phase.
  // A target is t - 1 = P - (K_PICK + 1) = 6 * (periods - PICK_Q) + (phase - PICK_C).
  localparam int PICK_Q  = (K_PICK + 1) / 6;
  localparam int PICK_C  = (K_PICK + 1) % 6;
  localparam int SHORT_Q = (K_PICK + 2) / 6;
  localparam int SHORT_C = (K_PICK + 2) % 6;

  typedef enum logic [1:0] {
    IDLE      = 2'd0,
    MEASURE_D = 2'd1,
    MEASURE_F = 2'd2
  } measure_state_t;

  // CAPTURE

  // Every input is taken at posclk and the decisions on it are registered at the next
  // posclk, so the slow logic has a whole reference cycle. Only d_repl in a D window is
  // combinational from these flops. sar_f is the exception: REPL2 retimes its decisions well
  // after posclk, so F is taken straight into the shadow at the posclk that judges the F window,
  // when sar_f still holds that window's decisions.
  logic [2:0] window_taps;
  logic       window_parity;
  logic [4:0] window_count;
  logic       window_overflow;
  logic       overflow_toggle;  // flips on every overflow, see FLAGS
  logic       overflow_seen;    // its value at the last posclk
  logic       window_fired;
  logic [7:0] window_tdc;
  logic       acquire_now, acquire_last;
  logic       load_now, load_last;
  logic       clear_now;
  logic       preset_now, preset_last;

  always_ff @(posedge posclk or negedge rst_n) begin
    if (!rst_n) begin
      window_taps     <= 3'b000;
      window_parity   <= 1'b0;
      window_count    <= 5'd0;
      window_overflow <= 1'b0;
      overflow_seen   <= 1'b0;
      window_fired    <= 1'b0;
      window_tdc      <= 8'd0;
      acquire_now     <= 1'b0;
      acquire_last    <= 1'b0;
      load_now        <= 1'b0;
      load_last       <= 1'b0;
      clear_now       <= 1'b0;
      preset_now      <= 1'b0;
      preset_last     <= 1'b0;
    end else begin
      window_taps     <= taps;
      window_parity   <= parity;
      window_count    <= count;
      window_overflow <= overflow || (overflow_toggle ^ overflow_seen);
      overflow_seen   <= overflow_toggle;
      window_fired    <= fired;
      window_tdc      <= tdc_q;
      acquire_now     <= acquire;
      acquire_last    <= acquire_now;
      load_now        <= load;
      load_last       <= load_now;
      clear_now       <= clear;
      preset_now      <= preset;
      preset_last     <= preset_now;
    end
  end

  logic start;
  logic refresh;
  logic preset_go;

  assign start   = acquire_now && !acquire_last;
  assign refresh = load_now && !load_last;

  // The preset words come from CTRL's registers, written before the preset, so they
  // are read directly. A position word is {period count, phase}, P = 6 * [7:3] + [2:0].
  assign preset_go = preset_now && !preset_last && !start;

  logic [4:0] preset_periods;
  logic [2:0] preset_phase;
  logic [4:0] preset_period;
  logic [5:0] preset_tap;
  logic       preset_short;

  assign preset_periods = preset_position[7:3];
  assign preset_phase   = preset_position[2:0];

  always_comb begin : preset_target
    logic       borrow;
    logic [2:0] pick_phase;
    /* verilator lint_off UNSIGNED */
    borrow = (preset_phase < 3'(PICK_C));
    /* verilator lint_on UNSIGNED */
    pick_phase    = borrow ? preset_phase + 3'(6 - PICK_C) : preset_phase - 3'(PICK_C);
    preset_period = preset_periods - 5'(PICK_Q) - {4'd0, borrow} + {4'd0, pick_phase == 3'd5};
    /* verilator lint_off UNSIGNED */
    preset_short  = (preset_periods < 5'(SHORT_Q)) ||
                    ((preset_periods == 5'(SHORT_Q)) && (preset_phase < 3'(SHORT_C))) ||
                    (preset_phase > 3'd5);
    /* verilator lint_on UNSIGNED */
    preset_tap    = preset_short ? 6'd0 : 6'b000001 << pick_phase;
  end

  // POSITION

  logic [5:0] phase_hot;      // one-hot transitions mod 6
  logic [2:0] phase;
  logic       phase_ok;
  logic       late_phase;     // phase 3, 4 or 5: counter A is safe
  logic       early_borrow;   // B is A - 1
  logic [4:0] periods;
  logic       periods_ok;
  logic       idle_window;    // ring never left its gated state
  logic       usable;

  always_comb begin
    phase_hot[1] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b110);
    phase_hot[2] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b100);
    phase_hot[3] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b101);
    phase_hot[4] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b001);
    phase_hot[5] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b011);
    phase_hot[0] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b010);
    phase_ok     = |phase_hot;
    phase        = {|phase_hot[5:4], |phase_hot[3:2], phase_hot[1] | phase_hot[3] | phase_hot[5]};
  end

  // Early phases take B, which is A or A - 1 as the parities say.
  assign late_phase   = |phase_hot[5:3];
  assign early_borrow = window_count[0] ^ window_parity;
  assign periods      = window_count - {4'd0, late_phase || early_borrow};
  assign periods_ok   = (window_count != 5'd0) || (!late_phase && !early_borrow);
  assign idle_window  = phase_hot[0] && (window_count == 5'd0) && !window_parity;
  assign usable       = phase_ok && periods_ok && !window_overflow && !idle_window;

  // PICK TARGETS

  // The target period is A less PICK_Q - 1 + less, where less (0 to 3) comes from the
  // phase and the parities, so the four differences are formed side by side.
  localparam logic [5:0] BORROW_PHASES = 6'((1 << PICK_C) - 1);

  logic [4:0] new_period;
  logic [5:0] new_tap;
  logic       new_short;

  always_comb begin : encode
    logic [5:0] hot;
    logic       borrow;
    logic       wraps;
    logic       late;
    logic [1:0] less;
    hot[1] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b110);
    hot[2] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b100);
    hot[3] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b101);
    hot[4] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b001);
    hot[5] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b011);
    hot[0] = ({window_taps[0], window_taps[1], window_taps[2]} == 3'b010);
    borrow = |(hot & BORROW_PHASES);
    wraps  = hot[(PICK_C + 5) % 6];
    late   = |hot[5:3];
    less   = {1'b0, borrow} + {1'b0, late || (window_count[0] ^ window_parity)} + {1'b0, !wraps};
    case (less)
      2'd0:    new_period = window_count - 5'(PICK_Q - 1);
      2'd1:    new_period = window_count - 5'(PICK_Q);
      2'd2:    new_period = window_count - 5'(PICK_Q + 1);
      default: new_period = window_count - 5'(PICK_Q + 2);
    endcase
    for (int j = 0; j < 6; j++) new_tap[j] = hot[(j + PICK_C) % 6];
  end

  /* verilator lint_off UNSIGNED */
  assign new_short = (periods < 5'(SHORT_Q)) || ((periods == 5'(SHORT_Q)) && (phase < 3'(SHORT_C)));
  /* verilator lint_on UNSIGNED */

  // TARGET WORDS
  // The picks take their targets decoded, and the live and held target registers hold them so.
  // The period word is the compare value v, which is the period less one for taps 1, 2 and 6.
  // The tap word is {pz, ub, pol, sel2, sel1, sel0}: sel picks the ring node (n0 for taps 1
  // and 4, n1 for 2 and 5, n2 for 3 and 6), pol is set for the rising nodes (taps 1, 3 and 5), ub
  // for the falling-edge enable (taps 1 and 2), and pz for taps 1 and 2 in period 0. An empty
  // tap gives an empty word.
  function automatic logic [10:0] target_word(input logic [4:0] period, input logic [5:0] tap);
    logic ub, pz;
    ub = tap[0] || tap[1];
    pz = ub && (period == 5'd0);
    return {pz, ub, tap[0] || tap[2] || tap[4], tap[2] || tap[5], tap[1] || tap[4], tap[0] || tap[3],
            period - {4'd0, ub || tap[5]}};
  endfunction

  logic [10:0] new_word;
  logic [10:0] preset_word;

  assign new_word    = target_word(new_period, new_short ? 6'd0 : new_tap);
  assign preset_word = target_word(preset_period, preset_tap);

  // EDGE SELECTION

  logic       live_valid;
  logic [4:0] live_periods;
  logic [2:0] live_phase;
  logic [4:0] live_period_held;
  logic [5:0] live_tap_held;
  logic       live_stale;     // the last window still ran the previous live target
  logic       held_valid;
  measure_state_t state;
  logic [4:0] held_periods;
  logic [2:0] held_phase;

  // NEAR CHECK
  // A window is near the live position when it is within one step of it. The check runs on the
  // raw count, against the count that each phase would need, so no subtraction is on its path.
  // For every phase the live position leaves at most one period count within a step, and
  // near_period holds it with near_period_next one above, for the windows whose B is A - 1.
  logic [5:0] near_phase;
  logic [4:0] near_period [6];
  logic [4:0] near_period_next [6];
  logic [5:0] near_phase_new;
  logic [4:0] near_period_new [6];
  logic       live_near;

  always_comb begin : near_expect
    for (int c = 0; c < 6; c++) begin
      near_phase_new[c]  = 1'b0;
      near_period_new[c] = periods;
      if (32'(phase) == c || 32'(phase) == c + 1 || 32'(phase) + 1 == c)
        near_phase_new[c] = 1'b1;
      else if (phase == 3'd5 && c == 0) begin
        near_phase_new[c]  = 1'b1;
        near_period_new[c] = periods + 5'd1;
      end else if (phase == 3'd0 && c == 5) begin
        near_phase_new[c]  = (periods != 5'd0);
        near_period_new[c] = periods - 5'd1;
      end
    end
  end

  always_comb begin : near_match
    logic borrow_now;
    borrow_now = window_count[0] ^ window_parity;
    live_near = 1'b0;
    for (int c = 0; c < 6; c++)
      if (phase_hot[c] && near_phase[c] &&
          ((c >= 3 || borrow_now) ? (window_count == near_period_next[c]) : (window_count == near_period[c])))
        live_near = 1'b1;
  end

  // P = 6 * periods + phase, as one word.
  function automatic logic [7:0] position_of(input logic [4:0] of_periods, input logic [2:0] of_phase);
    return {2'd0, of_periods, 1'b0} + {1'b0, of_periods, 2'd0} + {5'd0, of_phase};
  endfunction

  logic recenter;
  logic replace_live;
  logic far_from_held;

  // Each measurement starts from the window's own position, so a refresh lets the held
  // position follow a slow drift one step at a time instead of slipping at two.
  assign recenter      = start || (refresh && (state == IDLE) && held_valid);
  assign replace_live  = usable && (recenter || !live_valid || !live_near);
  // The slip threshold grows with the position, because supply ripple and drift move a long
  // window by a share of its length: two steps, and one more for every 16.
  // The check takes a second cycle: the window's position and the bounds from the held set it
  // ran against are registered first, so a far window is seen one window later. The held
  // position itself is registered once more, which is safe because no window is checked in the
  // two windows after the bank moves.
  logic [7:0] position_now, position_held, slip_limit;
  logic [8:0] far_above, far_below;
  logic       bank_changed;   // the held pick in this window still ran the previous bank
  logic       bank_settling;  // the same one window later, for a strobe that comes before posclk
  logic       bank_moved;
  logic [7:0] checked_position;
  logic [8:0] checked_above, checked_below;
  logic       checked;

  assign bank_moved    = bank_changed || bank_settling;
  assign position_now  = position_of(periods, phase);

  always_ff @(posedge posclk or negedge rst_n)
    if (!rst_n) position_held <= 8'd0;
    else        position_held <= position_of(held_periods, held_phase);

  assign slip_limit    = {4'd0, position_held[7:4]} + 8'd2;
  assign far_above     = {1'b0, position_held} + {1'b0, slip_limit};
  assign far_below     = {1'b0, position_held} - {1'b0, slip_limit};

  always_ff @(posedge posclk or negedge rst_n) begin
    if (!rst_n) begin
      checked          <= 1'b0;
      checked_position <= 8'd0;
      checked_above    <= 9'd0;
      checked_below    <= 9'd0;
    end else begin
      checked          <= usable && held_valid && !bank_moved && !idle_window;
      checked_position <= position_now;
      checked_above    <= far_above;
      checked_below    <= far_below;
    end
  end

  assign far_from_held = checked &&
                         (({1'b0, checked_position} >= checked_above) ||
                          (!checked_below[8] && {1'b0, checked_position} <= checked_below));

  // The live target leaves from flops, so it settles within a clock-to-output time of posclk. A
  // new live position therefore runs in the second window after its own.
  assign live_period = live_period_held;
  assign live_tap    = live_tap_held;

  // TDC

  // The first zero gives D. A bubble at the edge (a zero before a one) can then only make D
  // one low, which the mixer's seven steps above D nearly cover.
  logic [2:0] tdc_code;
  logic       tdc_over;
  logic       d_moved;        // this window's D is two or more from the one in use
  logic [2:0] d_code;
  logic       take_d;

  always_comb begin
    tdc_code = 3'd7;
    for (int i = 6; i >= 0; i--) if (!window_tdc[i]) tdc_code = 3'(i);
  end

  assign tdc_over = &window_tdc;

  // d_repl has its own copy of the TDC word, so the flops behind its short path drive nothing
  // else. The copy is stored inverted, which keeps synthesis from merging it with window_tdc.
  logic [6:0] repl_tdc_n;
  logic [2:0] repl_code;

  always_ff @(posedge posclk or negedge rst_n)
    if (!rst_n) repl_tdc_n <= 7'h00;
    else        repl_tdc_n <= ~tdc_q[6:0];

  always_comb begin
    repl_code = 3'd7;
    for (int i = 6; i >= 0; i--) if (repl_tdc_n[i]) repl_code = 3'(i);
  end

  // Reference jitter moves D by one code between windows, which the mixer's steps take up.
  assign d_moved = ({1'b0, tdc_code} > {1'b0, d_code} + 4'd1) ||
                   ({1'b0, d_code} > {1'b0, tdc_code} + 4'd1);

  // MEASUREMENT

  logic [2:0] restarts;
  logic       measuring;      // this window's live pick fired at the held live target
  logic       restart;
  logic       commit;
  logic       far_last;
  logic [4:0] shadow_period;
  logic [5:0] shadow_tap;
  logic [2:0] shadow_d;
  logic [2:0] shadow_f;
  logic [7:0] shadow_position;
  logic       held_fired;     // a window has fired the held set's target
  logic       preview;        // the held pick takes the live target while no set is held

  // A measurement restarts when its live position moves, when a window gives no
  // position or when the TDC runs off its line. A D that moves during F is a retry instead.
  // REPL2 in the next window already runs at this window's D, so that window is judged as F
  // again and no window is lost.
  logic f_judged;
  logic retry;

  assign measuring = live_valid && !live_stale && (live_tap_held != 6'd0);
  assign restart   = (live_valid && replace_live && !recenter) ||
                     (measuring && (!usable || tdc_over));
  assign f_judged  = (state == MEASURE_F) && !start && !idle_window && measuring && !restart;
  assign retry     = f_judged && d_moved;
  // A refresh never loads a set far from the held one. Its windows then raise a slip, and the
  // held set, whose pick still fires, stays in the bank until CTRL acquires. far_last judges
  // the window after the one that started the refresh, which is near the refresh position, and
  // comes from a flop, because the far compare itself is too slow for the commit's fanout.
  assign commit    = f_judged && !d_moved && !(held_valid && far_last);

  // While acquisition has no set, the held pick runs the live target, so the F window shows
  // whether the set's own target fires before valid is raised. The F window comes at least two
  // windows after the live target moves, so its held pick ran that target with the strobe on
  // either side of posclk.
  assign preview   = replace_live && (start || (!held_valid && !preset_go));

  // take_d is a copy of (state != IDLE) in a flop of its own, off the state's fanout, because
  // it selects d_repl on the short path to REPL2. In every window of a measurement REPL2 runs
  // at the D read in the window before, so an F window is always judged against the newest D of
  // a window that ran the held live target.
  logic d_window_next;

  always_comb begin
    if (start)              d_window_next = 1'b1;
    else if (preset_go)     d_window_next = 1'b0;
    else if (state == IDLE) d_window_next = refresh && held_valid;
    else                    d_window_next = !commit;
  end

  always_ff @(posedge posclk or negedge rst_n)
    if (!rst_n) take_d <= 1'b0;
    else        take_d <= d_window_next;

  assign busy      = (state != IDLE) || recenter;
  assign d_repl    = take_d ? repl_code : d_code;

  always_ff @(posedge posclk or negedge rst_n) begin
    if (!rst_n) begin
      live_valid       <= 1'b0;
      near_phase       <= 6'd0;
      for (int c = 0; c < 6; c++) begin
        near_period[c]      <= 5'd0;
        near_period_next[c] <= 5'd0;
      end
      live_periods     <= 5'd0;
      live_phase       <= 3'd0;
      live_period_held <= 5'd0;
      live_tap_held    <= 6'd0;
      live_stale       <= 1'b0;
      d_code           <= 3'd0;
    end else begin
      d_code     <= d_repl;
      live_stale <= replace_live;
      if (recenter && !usable) begin
        live_valid    <= 1'b0;
        live_tap_held <= 6'd0;
      end else if (replace_live) begin
        live_valid       <= 1'b1;
        near_phase       <= near_phase_new;
        for (int c = 0; c < 6; c++) begin
          near_period[c]      <= near_period_new[c];
          near_period_next[c] <= near_period_new[c] + 5'd1;
        end
        live_periods     <= periods;
        live_phase       <= phase;
        live_period_held <= new_word[4:0];
        live_tap_held    <= new_word[10:5];
      end
    end
  end

  always_ff @(posedge posclk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      restarts        <= 3'd0;
      held_valid      <= 1'b0;
      held_periods    <= 5'd0;
      held_phase      <= 3'd0;
      shadow_period   <= 5'd0;
      shadow_tap      <= 6'd0;
      shadow_d        <= 3'd0;
      shadow_f        <= 3'd0;
      shadow_position <= 8'd0;
      bank_changed    <= 1'b0;
      bank_settling   <= 1'b0;
      far_last        <= 1'b0;
      held_fired      <= 1'b0;
    end else begin
      bank_changed  <= start || commit || preset_go;
      bank_settling <= bank_changed;
      far_last      <= far_from_held;
      if (start) begin
        state      <= MEASURE_D;
        restarts   <= 3'd0;
        held_valid <= 1'b0;
        shadow_tap <= 6'd0;
      end else if (preset_go) begin
        state           <= IDLE;
        held_valid      <= 1'b1;
        held_periods    <= preset_periods;
        held_phase      <= preset_phase;
        shadow_period   <= preset_word[4:0];
        shadow_tap      <= preset_word[10:5];
        shadow_d        <= preset_d;
        shadow_f        <= preset_f;
        shadow_position <= preset_position;
      end else if (state == IDLE) begin
        if (refresh && held_valid) begin
          state    <= MEASURE_D;
          restarts <= 3'd0;
        end
      end else if (idle_window) begin
        state <= state;
      end else if (restart) begin
        state <= MEASURE_D;
        if (restarts != 3'(RESTART_LIMIT)) restarts <= restarts + 3'd1;
      end else if (retry) begin
        state <= MEASURE_F;
        if (restarts != 3'(RESTART_LIMIT)) restarts <= restarts + 3'd1;
      end else if (!measuring) begin
        state <= MEASURE_D;
      end else if (commit) begin
        state           <= IDLE;
        held_valid      <= 1'b1;
        held_periods    <= live_periods;
        held_phase      <= live_phase;
        shadow_period   <= live_period_held;
        shadow_tap      <= live_tap_held;
        shadow_d        <= d_code;
        shadow_f        <= sar_f;
        shadow_position <= {live_periods, live_phase};
      end else begin
        state <= MEASURE_F;
      end

      if (preview) begin
        shadow_period <= new_word[4:0];
        shadow_tap    <= new_word[10:5];
      end

      // FIRED CHECK
      // The flag follows every window that the slip rule checks, so a held pick that stops firing
      // drops valid as well as raising slip. A preset changes the target, so its flag waits for
      // the first window after the bank has settled.
      if (start || preset_go)
        held_fired <= 1'b0;
      else if (commit && !held_valid)
        held_fired <= window_fired;
      else if (held_valid && !bank_moved && !idle_window)
        held_fired <= window_fired;
    end
  end

  // FLAGS

  logic slip_set;
  logic short_set;
  logic calfail_set;

  assign slip_set    = held_valid && ((!bank_moved && !idle_window && !window_fired) ||
                                    (far_from_held && far_last));
  assign short_set   = usable && new_short;
  assign calfail_set = (state != IDLE) && !start && !idle_window &&
                       ((restarts == 3'(RESTART_LIMIT)) || (measuring && tdc_over));

  always_ff @(posedge posclk or negedge rst_n) begin
    if (!rst_n) begin
      short   <= 1'b0;
      slip    <= 1'b0;
      calfail <= 1'b0;
    end else begin
      short   <= short_set   || (short   && !clear_now);
      slip    <= slip_set    || (slip    && !clear_now);
      calfail <= calfail_set || (calfail && !clear_now);
    end
  end

  // The ring clears overflow before posclk, so an edge flop catches it. The toggle differs
  // from its acknowledged copy from the overflow until the sticky flag has taken it over,
  // so the flag needs no posclk and a stopped reference still raises it.
  logic overflow_ack;
  logic overflow_event;
  logic overflow_sticky;

  always_ff @(posedge overflow or negedge rst_n) begin
    if (!rst_n) overflow_toggle <= 1'b0;
    else overflow_toggle <= !overflow_toggle;
  end

  assign overflow_event = overflow_toggle ^ overflow_ack;

  always_ff @(posedge posclk or negedge rst_n) begin
    if (!rst_n) begin
      overflow_ack    <= 1'b0;
      overflow_sticky <= 1'b0;
    end else begin
      if (overflow_sticky) overflow_ack <= overflow_toggle;
      overflow_sticky <= overflow_event || overflow || (overflow_sticky && !clear_now);
    end
  end

  assign overflow_flag = overflow_sticky || overflow_event || overflow;

  // BANK ON THE SAFE STROBE

  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      held_period   <= 5'd0;
      held_tap      <= 6'd0;
      d_main        <= 3'd0;
      f_main        <= 3'd0;
      held_position <= 8'd0;
      valid         <= 1'b0;
    end else begin
      held_period   <= shadow_period;
      held_tap      <= shadow_tap;
      d_main        <= shadow_d;
      f_main        <= shadow_f;
      held_position <= shadow_position;
      valid         <= held_valid && held_fired;
    end
  end

endmodule
