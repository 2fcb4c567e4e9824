// Self-checking testbench of the per-half core logic around a behavioural ring half and replicas.
`timescale 1ns / 1ps

module half_logic_tb;
  import pick_word_pkg::*;

  localparam int  K_PICK = 11;
  localparam int  ACQUIRE_WINDOWS = 6;  // the strobe loads the bank before the posclk of its window
  localparam real FIXED_STEPS = 7.5;  // pick to pin with SEL and MIX at zero, in ring steps
  localparam int  PRESET_FIRE_WINDOWS = 3;  // from the preset bank load to valid

  logic       rst_n = 1'b1;
  logic       posclk = 1'b0;
  logic       strobe = 1'b0;
  logic       acquire = 1'b0;
  logic       load = 1'b0;
  logic       clear = 1'b0;
  logic [2:0] taps = 3'b010;
  logic       parity = 1'b0;
  logic [4:0] count = 5'd0;
  logic       overflow = 1'b0;
  logic       fired = 1'b0;
  logic [7:0] tdc_q = 8'd0;
  logic [2:0] sar_f = 3'd0;
  logic       preset = 1'b0;
  logic [7:0] preset_position = 8'd0;
  logic [2:0] preset_d = 3'd0;
  logic [2:0] preset_f = 3'd0;
  logic [7:0] held_position;
  logic [4:0] held_period, live_period;
  logic [5:0] held_tap, live_tap;
  logic [2:0] d_main, f_main, d_repl;
  logic       valid, busy, short, slip, overflow_flag, calfail;

  half_logic #(.K_PICK(K_PICK)) dut (.*);

  int failures = 0;
  int checks = 0;
  logic [31:0] seed = 32'h1234_5678;

  // ENVIRONMENT

  real window_steps = 40.3;   // window length in ring steps
  bit  random_capture = 0;    // resolve the in-flight transition at random
  bit  tdc_bubbles = 0;       // flip one flop next to the TDC edge at random
  int  tdc_offset = 0;        // added to the TDC reading
  bit  alternate_d = 0;       // reference jitter: the TDC reads one code low in every other window
  real fixed_steps = FIXED_STEPS;
  bit  force_unfired = 0;
  int  count_offset = 0;      // counter A caught mid-carry (12 for 8 is 4)
  bit  live_misfire = 0;      // the live pick does not fire in this window
  bit  tdc_blank = 0;         // the live pick fires but the TDC word reads all zeros
  int  windows = 0;
  int  early_bank_changes = 0;  // bank outputs that moved on posclk rather than the strobe
  bit  replicas_follow_busy = 0;
  bit  busy_last = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL in window %0d: %s", windows, what);
    end
  endtask

  function automatic int next_random(input int bound);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return int'(seed[30:0]) % bound;
  endfunction

  // RING HALF MODEL

  // (n0, n1, n2) after transition m, returned as taps = {n2, n1, n0}.
  function automatic logic [2:0] ring_taps(input int m);
    case (m % 6)
      1: return 3'b011;
      2: return 3'b001;
      3: return 3'b101;
      4: return 3'b100;
      5: return 3'b110;
      default: return 3'b010;
    endcase
  endfunction

  function automatic int rises(input int m);  // counter A
    return (m >= 1) ? (m - 1) / 6 + 1 : 0;
  endfunction

  function automatic int falls(input int m);  // counter B
    return (m >= 4) ? (m - 4) / 6 + 1 : 0;
  endfunction

  // Target transition of the logic's own (period, one-hot tap), 0 when its tap is empty or not
  // one-hot.
  function automatic int target_of_tap(input logic [4:0] period, input logic [5:0] tap);
    int phase;
    phase = 0;
    for (int i = 0; i < 6; i++) if (tap[i]) phase = i + 1;
    if (phase == 0 || tap != (6'b1 << (phase - 1))) return 0;
    return 6 * (phase == 6 ? int'(period) - 1 : int'(period)) + phase;
  endfunction

  // Capture of a window that ran m transitions, with transition m + 1 in flight.
  // Each bit of which selects the old or new value of taps, A and B.
  task automatic capture(input int m, input logic [2:0] which);
    taps     = which[0] ? ring_taps(m + 1) : ring_taps(m);
    count    = 5'((which[1] ? rises(m + 1) : rises(m)) + count_offset);
    parity   = 1'((which[2] ? falls(m + 1) : falls(m)) & 1);
  endtask

  // A capture is uncertain only within 0.1 steps of a transition.
  task automatic capture_near(input real steps);
    int  m;
    real fraction;
    m = int'($floor(steps));
    fraction = steps - m;
    if (random_capture && fraction > 0.9) capture(m, 3'(next_random(8)));
    else if (random_capture && fraction < 0.1 && m >= 1) capture(m - 1, 3'(next_random(8)));
    else capture(m, 3'd0);
  endtask

  // REPLICA MODEL

  function automatic logic [7:0] thermometer(input int ones);
    logic [7:0] word;
    for (int i = 0; i < 8; i++) word[i] = (i < ones);
    return word;
  endfunction

  function automatic int clamp(input int value, input int low, input int high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // Fine delay that the pick at transition t needs, in ring steps.
  function automatic real needed(input int t);
    return window_steps - t - fixed_steps;
  endfunction

  // Error of the output edge from the set in the bank, in ring steps; positive is early.
  function automatic real edge_error();
    int t;
    t = pick_target(held_period, held_tap);
    return needed(t) - (real'(d_main) + real'(f_main) / 8.0);
  endfunction

  // The copy of the measuring state that selects d_repl must follow the state itself.
  always @(negedge posclk)
    if (rst_n && dut.take_d !== (dut.state != 2'd0)) begin
      failures++;
      $display("FAIL in window %0d: take_d %b with state %0d", windows, dut.take_d, dut.state);
    end

  // CYCLE

  // One reference cycle: the window runs with the targets and codes that the logic shows
  // now, it closes, posclk rises, then the safe strobe.
  task automatic window(input real steps);
    int  m, live_target, held_target, ones, boundary;
    real need;
    logic [2:0] d_used;
    logic [17:0] bank;
    logic [2:0] sar_next;
    bit  replicas_on;

    window_steps = steps;
    m = int'($floor(steps));
    if (alternate_d) tdc_offset = (tdc_offset == 0) ? -1 : 0;
    live_target = live_misfire ? 0 : pick_target(live_period, live_tap);
    held_target = pick_target(held_period, held_tap);
    if (live_target < 0 || held_target < 0) begin
      failures++;
      $display("FAIL in window %0d: target word the pick reads otherwise (held %b %b, live %b %b)",
               windows, held_tap, held_period, live_tap, live_period);
    end
    d_used = d_repl;

    capture_near(steps);
    fired = (held_target >= 1) && (held_target <= m) && !force_unfired;
    // CTRL keeps the replicas on while busy, seen one window late.
    replicas_on = busy || busy_last || !replicas_follow_busy;
    busy_last = busy;
    if (live_target >= 1 && live_target <= m && replicas_on) begin
      need  = needed(live_target);
      ones  = clamp(int'($floor(need)) + tdc_offset, 0, 8);
      tdc_q = tdc_blank ? 8'd0 : thermometer(ones);
      // A flop caught at the edge reads the stage before or after it, or leaves a bubble.
      boundary = int'($floor(need + 0.5));
      if (tdc_bubbles && need - boundary < 0.05 && boundary - need < 0.05 &&
          boundary >= 1 && boundary <= 7) begin
        case (next_random(3))
          0: tdc_q = thermometer(boundary - 1);
          1: tdc_q = thermometer(boundary);
          default: begin
            tdc_q = thermometer(boundary);
            tdc_q[boundary - 1] = 1'b0;
            tdc_q[boundary] = 1'b1;
          end
        endcase
      end
      sar_next = 3'(clamp(int'($floor((need - real'(d_used)) * 8.0)), 0, 7));
    end else begin
      tdc_q = 8'd0;
      sar_next = 3'd0;
    end

    // The strobe follows the close and comes before posclk. The ring raises overflow inside the
    // window and clears it with the counters.
    #0.3 strobe = 1'b1;
    #0.1 bank = {held_period, held_tap, d_main, f_main, valid};
    if (rises(m) > 31) begin
      overflow = 1'b1;
      #0.2 overflow = 1'b0;
      #0.4 posclk = 1'b1;
    end else begin
      #0.6 posclk = 1'b1;
    end
    // REPL2 retimes its decisions after posclk, as in the transistor loop.
    #0.3 sar_f = sar_next;
    if ({held_period, held_tap, d_main, f_main, valid} != bank) early_bank_changes++;
    #1 posclk = 1'b0;
    strobe = 1'b0;
    #2.7;
    windows++;
  endtask

  task automatic idle_window();
    taps = 3'b010;
    count = 5'd0;
    parity = 1'b0;
    overflow = 1'b0;
    fired = 1'b0;
    tdc_q = 8'd0;
    #0.3 strobe = 1'b1;
    #0.7 posclk = 1'b1;
    #1.3 posclk = 1'b0;
    strobe = 1'b0;
    #2.7;
    windows++;
  endtask

  // The clear is sampled at one posclk and acts at the next.
  task automatic clear_flags(input real steps);
    clear = 1'b1;
    window(steps);
    clear = 1'b0;
    window(steps);
  endtask

  // Acquire and return the windows taken until valid.
  // valid from an earlier set stays up until the strobe of the third window.
  task automatic acquire_at(input real steps, output int taken);
    acquire = 1'b1;
    window(steps);
    acquire = 1'b0;
    window(steps);
    window(steps);
    taken = 3;
    while (!valid && taken < 30) begin
      window(steps);
      taken++;
    end
  endtask

  task automatic refresh_at(input real steps);
    load = 1'b1;
    window(steps);
    window(steps);
    load = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    acquire = 1'b0;
    load = 1'b0;
    clear = 1'b0;
    random_capture = 0;
    tdc_bubbles = 0;
    tdc_offset = 0;
    alternate_d = 0;
    fixed_steps = FIXED_STEPS;
    force_unfired = 0;
    count_offset = 0;
    live_misfire = 0;
    tdc_blank = 0;
    #2 rst_n = 1'b1;
    #2;
  endtask

  task automatic check_aligned(input real tolerance, input string what);
    check_within(-0.01, tolerance, what);
  endtask

  task automatic check_within(input real low, input real high, input string what);
    real error;
    error = edge_error();
    check(valid && error > low && error < high,
          $sformatf("%s: edge error %0.3f steps, valid %0d", what, error, valid));
  endtask

  // CASES

  // Reduction XOR is X when any bit is, and avoids a wide $isunknown that Icarus gets wrong.
  // live_period is combinational from the capture and need only be known.
  task automatic case_reset();
    logic [44:0] outputs;
    #1 rst_n = 1'b0;
    #1;
    outputs = {held_period, held_tap, live_period, live_tap, d_main, f_main, d_repl,
               held_position, valid, busy, short, slip, overflow_flag, calfail};
    check((^outputs) !== 1'bx, "unknown output in reset");
    check({held_period, held_tap, live_tap, d_main, f_main, d_repl, held_position, valid, busy,
           short, slip, overflow_flag, calfail} == '0, "output not zero in reset");
    reset_dut();
  endtask

  // Every window length with every resolution of the in-flight transition.
  task automatic case_position_rule();
    int position;
    for (int m = 1; m <= 185; m++) begin
      for (int which = 0; which < 8; which++) begin
        capture(m, 3'(which));
        #0.1 posclk = 1'b1;
        #0.1 posclk = 1'b0;
        position = 6 * int'(dut.periods) + int'(dut.phase);
        check(dut.usable, $sformatf("m = %0d, capture %0d: no position", m, which));
        check(position == m || position == m + 1,
              $sformatf("m = %0d, capture %0d: position %0d", m, which, position));
      end
    end
    capture(0, 3'd0);
    #0.1 posclk = 1'b1;
    #0.1 posclk = 1'b0;
    check(dut.idle_window && !dut.usable, "gated state not taken as an idle window");
    foreach (taps[i]) begin
      taps = (i == 0) ? 3'b000 : 3'b111;
      #0.1 posclk = 1'b1;
      #0.1 posclk = 1'b0;
      check(!dut.usable, $sformatf("impossible tap state %b taken as a position", taps));
    end
    reset_dut();
  endtask

  // Pick targets for every position in range.
  task automatic case_targets();
    for (int p = K_PICK + 2; p <= 186; p++) begin
      capture(p, 3'd0);
      #0.1 posclk = 1'b1;
      #0.1 posclk = 1'b0;
      check(target_of_tap(dut.new_period, dut.new_tap) == p - K_PICK,
            $sformatf("position %0d: target %0d", p, target_of_tap(dut.new_period, dut.new_tap)));
      check(!dut.new_short, $sformatf("position %0d taken as short", p));
    end
    capture(K_PICK + 1, 3'd0);
    #0.1 posclk = 1'b1;
    #0.1 posclk = 1'b0;
    check(dut.new_short, "position k + 1 not short");
    // The same targets as the live words that leave for the ring half.
    for (int p = K_PICK + 2; p <= 186; p++) begin
      reset_dut();
      capture(p, 3'd0);
      repeat (2) begin
        #0.1 posclk = 1'b1;
        #0.1 posclk = 1'b0;
      end
      check(pick_target(live_period, live_tap) == p - K_PICK,
            $sformatf("position %0d: live words %b %b give target %0d", p, live_tap, live_period,
                      pick_target(live_period, live_tap)));
    end
    reset_dut();
  endtask

  task automatic case_acquire_clean();
    int taken;
    reset_dut();
    acquire_at(40.3, taken);
    check(taken == ACQUIRE_WINDOWS, $sformatf("acquisition took %0d windows", taken));
    check(pick_target(held_period, held_tap) == 40 - K_PICK, "held target wrong");
    check(pick_target(live_period, live_tap) == 40 - K_PICK, "live target wrong");
    check(held_position == {5'd6, 3'd4}, $sformatf("held position reads %b", held_position));
    check_aligned(0.126, "clean acquisition");
    check(!slip && !short && !calfail && !overflow_flag, "flag raised in a clean acquisition");
    for (int i = 0; i < 10; i++) window(40.3);
    check(valid && !slip, "clean lock lost");
    for (real steps = 20.05; steps < 150.0; steps += 7.37) begin
      reset_dut();
      acquire_at(steps, taken);
      check(taken == ACQUIRE_WINDOWS,
            $sformatf("%0.2f steps: acquisition took %0d windows", steps, taken));
      check_aligned(0.126, $sformatf("%0.2f steps", steps));
    end
  endtask

  // R5: the count crossing 9 to 10, with captures caught on every tap bit, keeps the pick.
  task automatic case_period_boundary();
    int taken, held_target;
    real steps;
    for (int i = 0; i < 20; i++) begin
      steps = 52.0 + i / 2 + ((i % 2 == 1) ? 0.03 : -0.04);
      reset_dut();
      random_capture = 1;
      acquire_at(steps, taken);
      held_target = pick_target(held_period, held_tap);
      check(held_target >= int'($floor(steps)) - 1 - K_PICK &&
            held_target <= int'($floor(steps)) + 1 - K_PICK,
            $sformatf("%0.2f steps: held target %0d", steps, held_target));
      for (int i = 0; i < 48; i++) begin
        load = (i % 16 < 2);
        window(steps);
      end
      load = 1'b0;
      window(steps);
      check(!slip && !calfail, $sformatf("%0.2f steps: flag from a one-step bubble", steps));
      check_aligned(0.126, $sformatf("%0.2f steps at the boundary", steps));
    end
  endtask

  // R8: one disturbed window realigns without a slip, either way.
  task automatic case_one_window_step();
    int taken, held_target;
    for (int direction = -1; direction <= 1; direction += 2) begin
      reset_dut();
      random_capture = 1;
      acquire_at(60.3, taken);
      held_target = pick_target(held_period, held_tap);
      window(60.3 + 5.3 * direction);
      window(60.3);
      window(60.3);
      check(!slip, $sformatf("step %0d: slip after one disturbed window", direction));
      check(pick_target(held_period, held_tap) == held_target,
            $sformatf("step %0d: held pick changed", direction));
      check_aligned(0.126, $sformatf("step %0d", direction));
    end

    // The same step in the middle of a refresh restarts it, and no mixed set is loaded.
    reset_dut();
    acquire_at(60.3, taken);
    refresh_at(60.3);
    window(65.6);
    for (int i = 0; i < 6; i++) window(60.3);
    check(!slip && valid, "step during a refresh lost the lock");
    check_aligned(0.126, "step during a refresh");
  endtask

  // A move past the threshold (two steps, plus one for every 16) is a slip only when it repeats.
  task automatic case_repeated_move();
    int taken;
    reset_dut();
    acquire_at(60.3, taken);
    // The far check on a window is registered two posclk later.
    window(66.3);
    window(60.3);
    window(60.3);
    check(!slip, "slip after one moved window");
    window(66.3);
    window(66.3);
    window(60.3);
    check(!slip, "slip before the far check of the second moved window");
    window(60.3);
    check(slip, "no slip after two moved windows");
    clear_flags(60.3);
    check(!slip, "slip not cleared");
  endtask

  // Ripple on a long window: P held three steps away for many windows is below the threshold
  // of 2 + 120 / 16 steps, so it is no slip. A 20-step window has a threshold of three steps,
  // so a repeated three-step move there is a slip.
  task automatic case_ripple();
    int taken;
    reset_dut();
    acquire_at(120.3, taken);
    for (int i = 0; i < 40; i++) window(i % 20 < 10 ? 123.3 : 117.3);
    window(120.3);
    check(!slip && valid, "ripple of three steps on a 120-step window caused a slip");
    reset_dut();
    acquire_at(20.3, taken);
    window(23.3);
    window(23.3);
    window(20.3);
    window(20.3);
    check(slip, "repeated three-step move on a 20-step window is not a slip");
  endtask

  task automatic case_unfired();
    int taken;
    reset_dut();
    acquire_at(60.3, taken);
    force_unfired = 1;
    window(60.3);
    force_unfired = 0;
    window(60.3);
    check(slip, "held pick that never fired is not a slip");
    reset_dut();
    acquire_at(80.3, taken);
    window(45.3);
    window(80.3);
    check(slip, "window shorter than the held target is not a slip");
  endtask

  // A count caught mid-carry in every window puts the set's target past the window's end, so the
  // held pick never fires. The set is loaded, but valid must never rise, and the half must slip.
  // The same with the count read right from the next acquisition on.
  task automatic case_never_fired();
    int taken;
    bit valid_seen;
    reset_dut();
    count_offset = 4;
    acquire = 1'b1;
    window(50.3);
    acquire = 1'b0;
    valid_seen = 0;
    for (int i = 0; i < 12; i++) begin
      window(50.3);
      valid_seen |= valid;
    end
    check(dut.held_valid, "the miscounted set was never loaded");
    check(pick_target(held_period, held_tap) > 50, "miscounted target inside the window");
    check(!valid_seen, "valid raised on a set whose held pick never fired");
    check(slip, "a set whose held pick never fired is not a slip");
    count_offset = 0;
    clear_flags(50.3);
    acquire_at(50.3, taken);
    check(taken == ACQUIRE_WINDOWS, $sformatf("acquisition after the miscount took %0d windows", taken));
    check_aligned(0.126, "acquisition after the miscount");

    // A set whose held pick did not fire in its F window waits for a checked window that fires.
    // The two windows after the bank load are not checked, so valid comes with the fourth.
    reset_dut();
    acquire = 1'b1;
    window(50.3);
    acquire = 1'b0;
    window(50.3);
    window(50.3);
    force_unfired = 1;
    window(50.3);
    window(50.3);
    check(dut.held_valid && !valid, "valid raised on a set whose F window did not fire");
    force_unfired = 0;
    taken = 0;
    while (!valid && taken < 10) begin
      window(50.3);
      taken++;
    end
    check(valid && taken == 4, $sformatf("valid %0d windows after the pick fired again", taken));
    check(!slip, "slip with the held pick firing again");

    // A refresh whose windows read the count high is a slip and loads nothing.
    reset_dut();
    acquire_at(50.3, taken);
    for (int i = 0; i < 4; i++) window(50.3);
    count_offset = 4;
    refresh_at(50.3);
    for (int i = 0; i < 6; i++) window(50.3);
    check(pick_target(held_period, held_tap) == 50 - K_PICK, "a refresh loaded a miscounted set");
    check(slip, "a refresh on miscounted windows is not a slip");
    check(valid, "the held set lost valid while its pick fired");
  endtask

  // TDC bubbles at the edge, and the D kept unless it moves by two.
  task automatic case_tdc();
    int taken;
    // The edge within 0.05 steps of a stage boundary, every boundary, a few times each.
    for (int i = 0; i < 48; i++) begin
      reset_dut();
      tdc_bubbles = 1;
      acquire_at(47.0 + (i % 8) + 0.013 * (i / 8) - 0.03, taken);
      check(taken <= 8, $sformatf("bubble case %0d: acquisition took %0d windows", i, taken));
      check_within(-0.06, 0.18, $sformatf("bubble case %0d", i));
      for (int j = 0; j < 20; j++) begin
        load = (j % 8 < 2);
        window(window_steps);
      end
      load = 1'b0;
      window(window_steps);
      check(!calfail && !slip, $sformatf("bubble case %0d: flag raised in track", i));
      check_within(-0.06, 0.18, $sformatf("bubble case %0d after refreshes", i));
    end

    // A refresh: load seen in W1, W2 runs the new live target, W3 gives D, W4 gives F.
    // A one-code move in the F window keeps D.
    reset_dut();
    acquire_at(50.3, taken);
    refresh_at(50.3);
    window(50.3);
    tdc_offset = 1;
    window(50.3);
    tdc_offset = 0;
    window(50.3);
    check(dut.state == 2'd0 && dut.held_valid, "refresh not loaded with D kept");
    window(50.3);
    check_aligned(0.126, "one-code move in a refresh");

    // A two-code move in the F window is a retry: REPL2 already runs at the new D, so the next
    // window is judged as F against it, and the one after it moves D back, so F comes again.
    reset_dut();
    acquire_at(50.3, taken);
    refresh_at(50.3);
    window(50.3);
    tdc_offset = 2;
    window(50.3);
    tdc_offset = 0;
    window(50.3);
    check(dut.state == 2'd2 && dut.restarts == 3'd1, "two-code move in F not taken as a retry");
    check(dut.d_code == 3'd5, $sformatf("REPL2 ran at D = %0d after the move", dut.d_code));
    window(50.3);
    check(dut.state == 2'd2 && dut.restarts == 3'd2, "the move back is not a second retry");
    window(50.3);
    check(dut.state == 2'd0 && dut.held_valid, "refresh not loaded after the move back");
    for (int i = 0; i < 2; i++) window(50.3);
    check_aligned(0.126, "two-code move in a refresh");
    check(!calfail, "two retries raised calfail");

    // A live pick that misfires in the D window restarts the measurement.
    reset_dut();
    acquire = 1'b1;
    window(50.3);
    acquire = 1'b0;
    live_misfire = 1;
    window(50.3);
    live_misfire = 0;
    taken = 2;
    while (!valid && taken < 30) begin
      window(50.3);
      taken++;
    end
    check_aligned(0.126, "live pick that settled late in the D window");
  endtask

  real jitter_windows [4] = '{30.3, 50.55, 77.8, 120.15};

  // Jitter of one code between windows: D alternates in every window, from either phase, and the
  // acquisition still takes its own number of windows with no restart.
  task automatic case_d_jitter();
    int taken;
    for (int phase = 0; phase < 2; phase++)
      foreach (jitter_windows[i]) begin
        reset_dut();
        alternate_d = 1;
        tdc_offset = phase ? -1 : 0;
        acquire_at(jitter_windows[i], taken);
        check(taken == ACQUIRE_WINDOWS,
              $sformatf("%0.1f steps, jitter phase %0d: acquisition took %0d windows", jitter_windows[i], phase, taken));
        check(!calfail && !slip && dut.restarts == 3'd0, "restart or flag with one code of jitter");
        for (int j = 0; j < 20; j++) begin
          load = (j % 8 < 2);
          window(jitter_windows[i]);
        end
        load = 1'b0;
        window(jitter_windows[i]);
        check(valid && !slip && !calfail, "refreshes with one code of jitter lost the lock");
        alternate_d = 0;
        tdc_offset = 0;
      end
  endtask

  task automatic case_short();
    reset_dut();
    window(10.3);
    window(10.3);
    check(short, "short count not flagged");
    clear_flags(10.3);
    check(short, "clear won over a short window");
    clear_flags(40.3);
    check(!short, "short not cleared once in range");
    idle_window();
    idle_window();
    check(!short && !slip, "idle window raised a flag");
  endtask

  task automatic case_overflow();
    int taken;
    reset_dut();
    overflow = 1'b1;
    #0.2 overflow = 1'b0;
    #0.2;
    check(overflow_flag, "overflow pulse not flagged without posclk");
    window(40.3);
    window(40.3);
    check(overflow_flag, "overflow flag dropped before a clear");
    clear_flags(40.3);
    check(!overflow_flag, "overflow flag not cleared");

    // A stopped reference holds overflow high with no posclk at all.
    overflow = 1'b1;
    #20;
    check(overflow_flag, "stopped reference not flagged");
    overflow = 1'b0;

    // Windows that overflow one after another give no position and no other flag.
    reset_dut();
    acquire_at(60.3, taken);
    for (int i = 0; i < 5; i++) window(200.3);
    check(overflow_flag && !short && !slip && !calfail, "overflowing windows raised a wrong flag");
    check(pick_target(live_period, live_tap) == 60 - K_PICK, "overflowing window moved the live pick");
    window(60.3);
    window(60.3);
    clear_flags(60.3);
    check(!overflow_flag && valid, "overflow flag stuck after the reference returned");
  endtask

  // Track: refreshes follow a slow drift, and the bank moves only on the strobe.
  task automatic case_track();
    int taken, changes;
    real steps;
    logic [10:0] codes_before;
    reset_dut();
    random_capture = 1;
    steps = 48.2;
    acquire_at(steps, taken);
    changes = 0;
    for (int i = 0; i < 400; i++) begin
      load = (i % 16 < 2);
      steps += 0.01;
      codes_before = {d_main, f_main, held_tap[4:0]};
      window(steps);
      if ({d_main, f_main, held_tap[4:0]} != codes_before) changes++;
    end
    load = 1'b0;
    check(!slip && valid, "drift of four steps in track caused a slip");
    check(changes >= 10, $sformatf("only %0d refreshes changed the bank over the drift", changes));
    check_aligned(0.126 + 0.16, "after the drift");

    // With the replicas on only around busy, refreshes still load good codes.
    replicas_follow_busy = 1;
    for (int i = 0; i < 64; i++) begin
      load = (i % 16 < 2);
      window(steps);
    end
    load = 1'b0;
    window(steps);
    replicas_follow_busy = 0;
    check(!slip && valid, "refreshes with the replicas on only while busy lost the lock");
    check_aligned(0.126, "refreshes with the replicas on only while busy");

    // New codes from a refresh reach the bank on the strobe only.
    random_capture = 0;
    fixed_steps = FIXED_STEPS - 0.5;
    codes_before = {d_main, f_main, held_tap[4:0]};
    refresh_at(steps);
    for (int i = 0; i < 4; i++) window(steps);
    check({d_main, f_main, held_tap[4:0]} != codes_before, "refresh did not load new codes");
    check_aligned(0.126, "refresh with new codes");
    check(early_bank_changes == 0,
          $sformatf("bank changed on posclk %0d times", early_bank_changes));
  endtask

  task automatic case_calfail();
    int taken;
    reset_dut();
    fixed_steps = FIXED_STEPS - 6.0;
    acquire_at(40.3, taken);
    check(calfail, "TDC off its line not flagged");
    check(!valid, "set loaded from a TDC off its line");

    reset_dut();
    acquire = 1'b1;
    window(40.3);
    acquire = 1'b0;
    for (int i = 0; i < 12; i++) window((i % 2 == 1) ? 40.3 : 50.3);
    check(calfail, "a position that never holds is not a calibration failure");
    check(!valid, "set loaded while the position never held");
  endtask

  // The bank takes the F of the F window, not of the window after it.
  task automatic case_f_window();
    int count;
    reset_dut();
    acquire = 1'b1;
    window(50.3);
    acquire = 1'b0;
    count = 0;
    // After posclk the state says how the window just captured will be judged.
    do begin
      window(50.3);
      count++;
    end while (dut.state != 2'd2 && count < 10);
    fixed_steps = FIXED_STEPS - 0.3;
    window(50.3);
    fixed_steps = FIXED_STEPS;
    window(50.3);
    check_aligned(0.126, "F taken from the F window");
  endtask

  // A preset loads the bank without a measurement, and reads back as {period count, phase}.
  task automatic case_preset();
    int taken;
    reset_dut();
    preset_position = {5'd8, 3'd2};
    preset_d = 3'd3;
    preset_f = 3'd2;
    preset = 1'b1;
    window(50.3);
    window(50.3);
    preset = 1'b0;
    window(50.3);
    check(pick_target(held_period, held_tap) == 50 - K_PICK && d_main == 3'd3 &&
          f_main == 3'd2 && held_position == {5'd8, 3'd2}, "preset not loaded");
    // valid waits for the first window after the bank has settled that fires the preset target.
    check(!valid, "preset valid before a window under it fired");
    taken = 0;
    while (!valid && taken < 10) begin
      window(50.3);
      taken++;
    end
    check(valid && taken == PRESET_FIRE_WINDOWS, $sformatf("preset valid after %0d more windows", taken));
    for (int i = 0; i < 4; i++) window(50.3);
    check(!slip, "slip after a preset that matches the window");
    for (int p = K_PICK + 2; p < 192; p += 7) begin
      preset_position = {5'(p / 6), 3'(p % 6)};
      preset = 1'b1;
      window(50.3);
      window(50.3);
      preset = 1'b0;
      window(50.3);
      check(pick_target(held_period, held_tap) == p - K_PICK &&
            held_position == {5'(p / 6), 3'(p % 6)},
            $sformatf("preset %0d gives target %0d", p, pick_target(held_period, held_tap)));
    end
  endtask

  // Reacquisition after a frequency step.
  task automatic case_reacquire();
    int taken;
    reset_dut();
    acquire_at(80.3, taken);
    window(40.3);
    window(40.3);
    check(slip, "frequency step not a slip");
    acquire_at(40.3, taken);
    check(taken == ACQUIRE_WINDOWS, $sformatf("reacquisition took %0d windows", taken));
    check_aligned(0.126, "reacquisition");
  endtask

  // A run enabled late: idle windows first, then the ring starts.
  task automatic case_idle_start();
    int taken;
    reset_dut();
    acquire = 1'b1;
    idle_window();
    acquire = 1'b0;
    taken = 1;
    while (!valid && taken < 30) begin
      window(33.7);
      taken++;
    end
    check(taken == ACQUIRE_WINDOWS + 1, $sformatf("start from idle windows took %0d windows", taken));
    check_aligned(0.126, "start from idle windows");

    // The same after a lock at this length, so the old live position is near the new one.
    acquire = 1'b1;
    idle_window();
    acquire = 1'b0;
    taken = 1;
    while ((!valid || taken < 3) && taken < 30) begin
      window(33.7);
      taken++;
    end
    check(taken == ACQUIRE_WINDOWS + 1, $sformatf("restart from idle windows took %0d windows", taken));
    check_aligned(0.126, "restart from idle windows");
  endtask

  // First readings after an acquisition. The window that still ran the previous live target
  // reads all zeros (no live target yet), and the first window on the new target gives D.
  // Then that first window also reads all zeros although its live pick fired, and the TDC reads
  // D = 3 from the next window on.
  task automatic case_first_reading();
    int taken;
    bit back_to_d;
    reset_dut();
    acquire = 1'b1;
    window(50.3);
    acquire = 1'b0;
    window(50.3);
    check(dut.live_stale && tdc_q == 8'd0 && dut.state == 2'd1, "stale window not judged as stale");
    taken = 2;
    while (!valid && taken < 30) begin
      window(50.3);
      taken++;
    end
    check(taken == ACQUIRE_WINDOWS, $sformatf("stale zeros then D: acquisition took %0d windows", taken));
    check(dut.restarts == 3'd0 && d_main == 3'd3, $sformatf("stale zeros then D: %0d restarts, D = %0d",
                                                           dut.restarts, d_main));
    check_aligned(0.126, "stale zeros then D");

    reset_dut();
    acquire = 1'b1;
    window(50.3);
    acquire = 1'b0;
    window(50.3);
    tdc_blank = 1;
    window(50.3);
    tdc_blank = 0;
    check(dut.state == 2'd1 && !dut.live_stale && dut.tdc_code == 3'd0,
          "blank first reading not judged as the D window");
    taken = 3;
    back_to_d = 0;
    while (!valid && taken < 30) begin
      window(50.3);
      if (dut.state == 2'd1) back_to_d = 1;
      taken++;
    end
    check(taken == ACQUIRE_WINDOWS + 1,
          $sformatf("blank first reading: acquisition took %0d windows", taken));
    check(!back_to_d && dut.restarts == 3'd1 && d_main == 3'd3,
          $sformatf("blank first reading: back to D %0d, %0d retries, D = %0d", back_to_d, dut.restarts, d_main));
    check_aligned(0.126, "blank first reading");
  endtask

  initial begin
    #1;
    case_reset();
    case_position_rule();
    case_targets();
    case_acquire_clean();
    case_period_boundary();
    case_one_window_step();
    case_repeated_move();
    case_ripple();
    case_unfired();
    case_never_fired();
    case_tdc();
    case_d_jitter();
    case_short();
    case_overflow();
    case_track();
    case_calfail();
    case_f_window();
    case_preset();
    case_reacquire();
    case_idle_start();
    case_first_reading();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
