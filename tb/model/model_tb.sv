`timescale 1ps/1fs
// Closed-loop testbench of the Estrel model: lock, frequency and phase steps, compared at the pins.
module model_tb #(parameter int K_PICK = 14);
  import estrel_model_pkg::*;

  localparam real TOLERANCE = 40.0;
  localparam real MISSING = 1.0e9;
  localparam int  EDGE_LIMIT = 16384;
  localparam int  RELOCK_LIMIT = 10;
  localparam logic [15:0] CTRL_TRACK = 16'h0007;   // en, mode track, TRACK = 0
  localparam logic [15:0] CTRL_OFF = 16'h0000;
  localparam logic [15:0] CTRL_PRESET_HOLD = 16'h000D;  // en, mode hold, preset

  logic        ckref = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [1:0]  reg_addr = 2'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        ckdll, clk_half, lock, ref_fault;

  estrel_model #(.K_PICK(K_PICK)) dut (
    .ckref, .rst_n, .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .ckdll, .clk_half, .lock, .ref_fault
  );

  // REFERENCE
  // Period and duty take effect at the next rising edge, a shift moves the next rising
  // edge once, a spread shift moves the next falling edge by half of it and the rising
  // edge after by all of it, and a stop holds the next high phase. Every edge moves by a uniform share of
  // plus and minus jitter_ps and by a Gaussian of jitter_rms_ps, each edge on its own.
  real period = 5000.0;
  real duty = 0.5;
  real next_period = 5000.0;
  real next_duty = 0.5;
  real next_shift = 0.0;
  real next_spread = 0.0;
  real next_stop = 0.0;
  real jitter = 0.0;
  real jitter_rms = 0.0;
  real t_changed = -1.0;
  real t_shifted = -1.0;
  real shift_now, spread_now, stop_now, wobble_high, wobble_low;

  // The Gaussian draws come from their own generator (jitter_seed), so the seeded
  // metastability of the blocks does not move with them.
  int unsigned jitter_state = 32'd1;

  function automatic real uniform_open();
    jitter_state = jitter_state * 32'd1664525 + 32'd1013904223;
    return (real'(int'(jitter_state >> 8)) + 0.5) / 16777216.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform_open()));
    return radius * $cos(6.283185307179586 * uniform_open());
  endfunction

  function automatic real wobble();
    int unsigned value;
    real result;
    value = next_random();
    result = jitter * (2.0 * (value % 1000) / 999.0 - 1.0);
    if (jitter_rms > 0.0) result = result + jitter_rms * gaussian();
    return result;
  endfunction

  initial begin
    #(2000.0);
    wobble_high = 0.0;
    forever begin
      if (next_period != period || next_duty != duty) t_changed = $realtime;
      period = next_period;
      duty = next_duty;
      ckref = 1'b1;
      wobble_low = wobble();
      stop_now = next_stop;
      next_stop = 0.0;
      spread_now = next_spread;
      next_spread = 0.0;
      #(period * duty + wobble_low - wobble_high + stop_now + spread_now / 2.0);
      ckref = 1'b0;
      if (spread_now != 0.0) t_shifted = $realtime;
      shift_now = next_shift;
      next_shift = 0.0;
      wobble_high = wobble();
      #(period * (1.0 - duty) + shift_now + spread_now / 2.0 + wobble_high - wobble_low);
      if (shift_now != 0.0) t_shifted = $realtime;
    end
  end

  // EDGE RECORDS
  real ref_time [EDGE_LIMIT];
  bit  ref_rising [EDGE_LIMIT];
  int  refs = 0;
  real out_time [EDGE_LIMIT];
  bit  out_rising [EDGE_LIMIT];
  int  outs = 0;

  always @(posedge ckref or negedge ckref)
    if (refs < EDGE_LIMIT) begin
      ref_time[refs] = $realtime;
      ref_rising[refs] = ckref;
      refs++;
    end

  always @(posedge ckdll or negedge ckdll)
    if (outs < EDGE_LIMIT) begin
      out_time[outs] = $realtime;
      out_rising[outs] = ckdll;
      outs++;
    end

  // RUNT PULSES
  real last_out_edge = 0.0;
  int  runt_pulses = 0;
  bit  watching = 1'b0;

  always @(posedge ckdll or negedge ckdll) begin
    if (watching && $realtime - last_out_edge < 0.4 * period * (duty < 0.5 ? duty : 1.0 - duty))
      runt_pulses++;
    last_out_edge = $realtime;
  end

  // LOCK
  real t_lock = -1.0;
  always @(posedge lock) t_lock = $realtime;

  real lock_at [256];
  bit  lock_level [256];
  int  lock_edges = 0;

  always @(posedge lock or negedge lock)
    if (lock_edges < 256) begin
      lock_at[lock_edges] = $realtime;
      lock_level[lock_edges] = lock;
      lock_edges++;
    end

  function automatic bit locked_at(input real t);
    bit level;
    level = 1'b0;
    for (int i = 0; i < lock_edges; i++)
      if (lock_at[i] <= t) level = lock_level[i];
    return level;
  endfunction

  // EDGE FILE
  // With +edges=FILE every edge of ckref, ckdll and lock is written to FILE, in ps, for
  // the loop's own lock count (tb/model/lock_count.py).
  int edge_file = 0;

  always @(posedge ckref or negedge ckref)
    if (edge_file != 0) $fdisplay(edge_file, "ckref %0d %0.4f", ckref, $realtime);
  always @(posedge ckdll or negedge ckdll)
    if (edge_file != 0) $fdisplay(edge_file, "ckdll %0d %0.4f", ckdll, $realtime);
  always @(posedge lock or negedge lock)
    if (edge_file != 0 && watching) $fdisplay(edge_file, "lock %0d %0.4f", lock, $realtime);

  // EDGE ANALYSIS
  bit verbose = 1'b0;

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Offset of the nearest edge of the same direction on the other pin, within a window.
  function automatic real offset(input real t, input bit rising, input bit from_reference,
                                 input real window);
    real best, gap;
    int n;
    best = MISSING;
    n = from_reference ? outs : refs;
    for (int i = 0; i < n; i++) begin
      gap = MISSING;
      if (from_reference && out_rising[i] == rising) gap = out_time[i] - t;
      if (!from_reference && ref_rising[i] == rising) gap = t - ref_time[i];
      if (magnitude(gap) <= window && magnitude(gap) < magnitude(best)) best = gap;
    end
    return best;
  endfunction

  // Edges of either pin in [start, stop] without a partner within 40 ps, all of them or only
  // those while lock is high.
  function automatic int unaligned_in(input real start, input real stop, input bit while_locked);
    int n;
    n = 0;
    for (int i = 0; i < refs; i++)
      if (ref_time[i] >= start && ref_time[i] <= stop && (!while_locked || locked_at(ref_time[i])) &&
          offset(ref_time[i], ref_rising[i], 1'b1, TOLERANCE) == MISSING) begin
        n++;
        if (verbose) $display("reference %s edge at %0.1f ps has no output edge within 40 ps",
                              ref_rising[i] ? "rising" : "falling", ref_time[i]);
      end
    for (int i = 0; i < outs; i++)
      if (out_time[i] >= start && out_time[i] <= stop && (!while_locked || locked_at(out_time[i])) &&
          offset(out_time[i], out_rising[i], 1'b0, TOLERANCE) == MISSING) begin
        n++;
        if (verbose) $display("output %s edge at %0.1f ps has no reference edge within 40 ps",
                              out_rising[i] ? "rising" : "falling", out_time[i]);
      end
    return n;
  endfunction

  function automatic int unaligned(input real start, input real stop);
    return unaligned_in(start, stop, 1'b0);
  endfunction

  // Larger magnitude of the mean rising and mean falling offsets over (stop - cycles T, stop].
  function automatic real phase_error(input real stop, input int cycles);
    real rise_sum, fall_sum, gap, worst;
    int  rise_count, fall_count;
    rise_sum = 0.0;
    fall_sum = 0.0;
    rise_count = 0;
    fall_count = 0;
    for (int i = 0; i < refs; i++)
      if (ref_time[i] > stop - cycles * period && ref_time[i] <= stop) begin
        gap = offset(ref_time[i], ref_rising[i], 1'b1, period / 4.0);
        if (gap == MISSING) return MISSING;
        if (ref_rising[i]) begin
          rise_sum = rise_sum + gap;
          rise_count++;
        end else begin
          fall_sum = fall_sum + gap;
          fall_count++;
        end
      end
    if (rise_count == 0 || fall_count == 0) return MISSING;
    worst = magnitude(rise_sum / rise_count);
    if (magnitude(fall_sum / fall_count) > worst) worst = magnitude(fall_sum / fall_count);
    return worst;
  endfunction

  // Whole reference periods from the disturbed edge to the first of 4 aligned edges in a row.
  function automatic int relock(input real disturbed, input real stop);
    int first, run;
    first = -1;
    run = 0;
    for (int i = 0; i < refs; i++) begin
      if (ref_time[i] < disturbed || ref_time[i] > stop) continue;
      if (first < 0) first = i;
      if (offset(ref_time[i], ref_rising[i], 1'b1, TOLERANCE) == MISSING) run = 0;
      else run++;
      if (run == 4) return int'($ceil((ref_time[i - 3] - ref_time[first]) / period - 0.01));
    end
    return -1;
  endfunction

  // The figure printed when there is no relock: the time to the last edge, so rounded, plus one.
  function automatic int no_relock(input real disturbed, input real stop);
    real last;
    last = disturbed;
    for (int i = 0; i < refs; i++)
      if (ref_time[i] >= disturbed && ref_time[i] <= stop) last = ref_time[i];
    return int'($ceil((last - disturbed) / period - 0.01)) + 1;
  endfunction

  // Mean delay from each reference edge of the last 4 cycles to the opposite output edge it launches.
  function automatic real settled_delay(input real stop);
    real start, finish, sum, gap;
    int  n, rises;
    start = -1.0;
    finish = -1.0;
    rises = 0;
    for (int i = refs - 1; i >= 0; i--)
      if (ref_rising[i] && ref_time[i] <= stop) begin
        rises++;
        if (rises == 1) finish = ref_time[i];
        if (rises == 5) start = ref_time[i];
      end
    if (rises < 5) return MISSING;
    sum = 0.0;
    n = 0;
    for (int i = 0; i < refs; i++)
      if (ref_time[i] >= start && ref_time[i] < finish) begin
        gap = MISSING;
        for (int j = 0; j < outs && gap == MISSING; j++)
          if (out_rising[j] != ref_rising[i] && out_time[j] > ref_time[i] &&
              out_time[j] <= ref_time[i] + period)
            gap = out_time[j] - ref_time[i];
        if (gap == MISSING) return MISSING;
        sum = sum + gap;
        n++;
      end
    return sum / n;
  endfunction

  function automatic int rises_between(input real start, input real stop);
    int n;
    n = 0;
    for (int i = 0; i < refs; i++)
      if (ref_rising[i] && ref_time[i] > start && ref_time[i] <= stop) n++;
    return n;
  endfunction

  function automatic int edges_between(input real start, input real stop);
    int n;
    n = 0;
    for (int i = 0; i < outs; i++)
      if (out_time[i] >= start && out_time[i] <= stop) n++;
    return n;
  endfunction

  // REGISTER PORT
  task automatic write_register(input logic [1:0] address, input logic [15:0] data, output real t_edge);
    @(negedge clk_half);
    reg_en = 1'b1;
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(posedge clk_half);
    t_edge = $realtime;
    #(1.0);
    reg_en = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [15:0] data);
    @(negedge clk_half);
    reg_en = 1'b1;
    reg_we = 1'b0;
    reg_addr = address;
    @(posedge clk_half);
    #(1.0);
    reg_en = 1'b0;
    @(negedge clk_half);
    data = reg_rdata;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ckref);
  endtask

  // CHECKS
  int failures = 0;

  task automatic check(input bit ok, input string message);
    assert (ok) else begin
      failures++;
      $display("ASSERTION FAILED at %0.1f ps: %s", $realtime, message);
    end
  endtask

  // Run after a disturbance, then the relock figure and every edge after relock.
  real t_settled;

  task automatic settle(input real disturbed, input int run_cycles, input string name,
                        output int relock_cycles, output real delay_ps);
    real stop;
    cycles(run_cycles);
    stop = $realtime;
    t_settled = stop;
    cycles(2);
    relock_cycles = relock(disturbed, stop);
    delay_ps = settled_delay(stop);
    check(relock_cycles >= 0, {name, ": no relock"});
    check(delay_ps != MISSING, {name, ": no settled delay"});
    if (relock_cycles >= 0)
      check(unaligned(disturbed + (relock_cycles + 0.5) * period, stop) == 0,
            {name, ": edges off by more than 40 ps after relock"});
    else
      relock_cycles = no_relock(disturbed, stop);
    if (verbose) $display("%s: relock %0d cycles, settled delay %0.1f ps", name, relock_cycles, delay_ps);
  endtask

  // Step to a new reference period and duty, then settle.
  task automatic step_to(input real new_period, input real new_duty, input string name,
                         output int relock_cycles, output real delay_ps);
    next_period = new_period;
    next_duty = new_duty;
    cycles(1);
    settle(t_changed, 30, name, relock_cycles, delay_ps);
  endtask

  // SUPPLY RIPPLE
  // Sine ripple of ripple_mv peak to peak, sampled every 100 ps into the starved stages' scale.
  real ripple_mv, ripple_mhz, vdd_nominal;

  initial begin
    ripple_mv = get("ripple_mv", 0.0);
    ripple_mhz = get("ripple_mhz", 1.0);
    vdd_nominal = get("vdd", 1.8);
    if (ripple_mv > 0.0)
      forever begin
        vdd_dev = ripple_mv / 2000.0 / vdd_nominal * $sin(6.283185307 * ripple_mhz * 1.0e-6 * $realtime);
        #(100.0);
      end
  end

  // Peak-to-peak spread of the output edge offsets of one direction over [start, stop].
  function automatic real spread(input real start, input real stop);
    real low [2], high [2], gap, worst;
    low = '{MISSING, MISSING};
    high = '{-MISSING, -MISSING};
    for (int i = 0; i < refs; i++)
      if (ref_time[i] >= start && ref_time[i] <= stop) begin
        gap = offset(ref_time[i], ref_rising[i], 1'b1, period / 4.0);
        if (gap == MISSING) return MISSING;
        if (gap < low[ref_rising[i]]) low[ref_rising[i]] = gap;
        if (gap > high[ref_rising[i]]) high[ref_rising[i]] = gap;
      end
    worst = high[0] - low[0];
    if (high[1] - low[1] > worst) worst = high[1] - low[1];
    return worst;
  endfunction

  // LOCK DROPS
  int lock_drops = 0;
  real t_lock_drop = -1.0;
  real t_fault = -1.0;
  always @(negedge lock) if (watching) begin
    lock_drops++;
    t_lock_drop = $realtime;
  end
  always @(posedge ref_fault) t_fault = $realtime;

  // DEAD SET
  bit miscount_case = 1'b0;
  int miscount_lock_rises = 0, miscount_bypass_drops = 0, miscount_acquires = 0;
  int miscount_lock_cycles;

  always @(posedge lock) if (miscount_case) miscount_lock_rises++;
  always @(negedge dut.bypass) if (miscount_case) miscount_bypass_drops++;
  always @(posedge dut.acquire) if (miscount_case) miscount_acquires++;

  // SELF-TEST OF THE EDGE ANALYSIS
  // Known edge lists: the reference at 200 MHz and 50%, the output offset per direction.
  task automatic synthetic(input real rise_offset, input real fall_offset, input int late_from,
                           input int late_to);
    refs = 0;
    outs = 0;
    period = 5000.0;
    duty = 0.5;
    for (int i = 0; i < 40; i++) begin
      ref_time[refs] = i * 2500.0;
      ref_rising[refs] = (i % 2 == 0);
      refs++;
      out_time[outs] = i * 2500.0 + ((i % 2 == 0) ? rise_offset : fall_offset)
                       + ((i >= late_from && i < late_to) ? 400.0 : 0.0);
      out_rising[outs] = (i % 2 == 0);
      outs++;
    end
  endtask

  task automatic verify(input real value, input real wanted, input string what);
    if (magnitude(value - wanted) > 0.01) begin
      failures++;
      $display("SELF-TEST FAILED: %s gave %0.3f, wanted %0.3f", what, value, wanted);
    end
  endtask

  task automatic self_test();
    synthetic(123.0, -30.0, 99, 99);
    verify(phase_error(97500.0, 8), 123.0, "phase error, late rising");
    synthetic(-30.0, 123.0, 99, 99);
    verify(phase_error(97500.0, 8), 123.0, "phase error, late falling");
    synthetic(-45.0, 20.0, 99, 99);
    verify(phase_error(97500.0, 8), 45.0, "phase error, early rising");
    verify(settled_delay(97500.0), 2487.5, "settled delay");
    synthetic(39.0, -39.0, 99, 99);
    verify(unaligned(0.0, 97500.0), 0.0, "edges 39 ps off");
    synthetic(41.0, 0.0, 99, 99);
    verify(unaligned(0.0, 97500.0), 40.0, "rising edges 41 ps off");
    synthetic(5.0, 5.0, 10, 15);
    verify(relock(25000.0, 97500.0), 3.0, "relock after five late edges");
    synthetic(5.0, 5.0, 10, 16);
    verify(relock(25000.0, 97500.0), 3.0, "relock after six late edges");
    synthetic(5.0, 5.0, 10, 40);
    verify(relock(25000.0, 97500.0), -1.0, "no relock");
    verify(no_relock(25000.0, 97500.0), 16.0, "figure with no relock");
    outs = 0;
    verify(phase_error(97500.0, 8), MISSING, "phase error with no output");
    verify(settled_delay(97500.0), MISSING, "settled delay with no output");
    $display("selftest_failures = %0d", failures);
    if (failures != 0) $fatal(1, "edge analysis self-test failed");
    $finish;
  endtask

  // SEQUENCE
  real t_enable, t_stop, duty_arg, step_ps, delay_ps, late_delay_ps, early_delay_ps;
  real phase_error_ps, sweep_error_ps, sweep_period, start_period, boundary_period;
  int  lock_time, relock_cycles, relock_down_cycles, late_relock_cycles, early_relock_cycles;
  int  sweep_relock_cycles, sweep_steps, relock_here, boundary_relock_cycles, drops_before;
  int  run_cycles, boundary_periods;
  logic [15:0] status, code_h, code_l;
  int  preset_relock_cycles, hold_relock_cycles, stop_lock_cycles;
  real hold_delay_ps;
  real edge_step_disturbed;
  int  edge_relock_cycles, edge_unaligned;

  task automatic close_edges();
    if (edge_file != 0) $fclose(edge_file);
    edge_file = 0;
  endtask

  string edge_path;
  bit    lock_only;

  initial begin
    load();
    verbose = $test$plusargs("verbose");
    if ($test$plusargs("selftest")) self_test();
    if ($value$plusargs("edges=%s", edge_path)) begin
      edge_file = $fopen(edge_path, "w");
      if (edge_file == 0) $fatal(1, "cannot write %s", edge_path);
    end
    lock_only = $test$plusargs("lock_only");
    jitter_rms = get("jitter_rms_ps", 0.0);
    jitter_state = 32'(int'(get("jitter_seed", 1.0)));
    duty_arg = get("duty", 0.5);
    jitter = get("jitter_ps", 0.0);
    step_ps = get("step_ps", 400.0);
    sweep_steps = int'(get("sweep_steps", 0.0));
    start_period = 1.0e6 / get("start_mhz", 200.0);
    run_cycles = int'(get("run_cycles", 40.0));
    next_period = start_period;
    next_duty = duty_arg;
    #(100.0);
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;

    // CTRL ignores writes until STATUS shows ready, after its start-up hold-off.
    status = 16'd0;
    for (int n = 0; n < 80 && !status[7]; n++) read_register(2'd1, status);
    check(status[7], "CTRL not ready 80 clk_half cycles after reset");

    // lock from enable
    watching = 1'b1;
    write_register(2'd0, CTRL_TRACK, t_enable);
    for (int n = 0; n < 40 && t_lock < 0.0; n++) cycles(1);
    check(t_lock >= 0.0, "no lock");
    lock_time = (t_lock >= 0.0) ? int'($ceil((t_lock - t_enable) / period - 0.01)) : 41;
    cycles(run_cycles);
    t_stop = $realtime;
    cycles(2);
    if (edge_file != 0) $fdisplay(edge_file, "window %0.4f %0d", t_enable, rises_between(t_enable, t_stop));
    phase_error_ps = phase_error(t_stop, 8);
    check(lock === 1'b1 && lock_drops == 0, "lock dropped");

    // lock_cycles itself is counted from the edge file as the loop counts it, and the
    // count is a figure here: the 8-cycle limit is judged on the transistor loop.
    // Ripple moves the edges by design, so its case checks only the model's own assertions.
    if (ripple_mv == 0.0) begin
      check(unaligned(t_lock, t_stop) == 0, "edges off by more than 40 ps after lock");
      check(phase_error_ps <= TOLERANCE, "phase error over 40 ps");
    end
    read_register(2'd1, status);
    check(status[15:8] == lock_time, $sformatf("STATUS gives %0d lock cycles against %0d", status[15:8], lock_time));
    read_register(2'd2, code_h);
    read_register(2'd3, code_l);

    if (ripple_mv > 0.0 || lock_only) begin
      check(errors == 0, $sformatf("%0d block model assertions", errors));
      $display("lock_time_cycles = %0d", lock_time);
      $display("phase_error_ps = %0.2f", phase_error_ps);
      if (ripple_mv > 0.0) $display("dj_pp_ps = %0.2f", spread(t_lock + 2.0 * period, t_stop));
      close_edges();
      $display("failures = %0d", failures + errors);
      if (failures + errors != 0) $fatal(1, "model testbench failed");
      $finish;
    end

    // frequency steps
    step_to(start_period == 10000.0 ? 5000.0 : 10000.0, duty_arg, "first frequency step",
            relock_down_cycles, delay_ps);
    step_to(5000.0, duty_arg, "100 to 200 MHz", relock_cycles, delay_ps);
    check(relock_cycles >= 0 && relock_cycles <= RELOCK_LIMIT,
          $sformatf("relock after 100 to 200 MHz took %0d cycles", relock_cycles));

    // phase steps at 200 MHz, late then early
    next_shift = step_ps;
    cycles(2);
    settle(t_shifted, 20, "late phase step", late_relock_cycles, late_delay_ps);
    next_spread = -step_ps;
    cycles(2);
    settle(t_shifted, 20, "early phase step", early_relock_cycles, early_delay_ps);

    // The same early step on the rising edge alone leaves one low phase of 2.1 ns, 42%, which
    // is outside the reference's duty range. The ring may then flag the window short and
    // acquire again, so here edges must be aligned only while lock is high, and the edges
    // off after relock are a figure.
    next_shift = -step_ps;
    cycles(2);
    edge_step_disturbed = t_shifted;
    cycles(20);
    t_stop = $realtime;
    cycles(2);
    edge_relock_cycles = relock(edge_step_disturbed, t_stop);
    check(edge_relock_cycles >= 0, "early step on one edge: no relock");
    edge_unaligned = unaligned(edge_step_disturbed + (edge_relock_cycles + 0.5) * period, t_stop);
    if (edge_relock_cycles < 0) edge_relock_cycles = no_relock(edge_step_disturbed, t_stop);
    check(unaligned_in(edge_step_disturbed + period, t_stop, 1'b1) == 0,
          "early step on one edge: edges off by more than 40 ps while lock is high");
    check(lock === 1'b1, "early step on one edge: no lock at the end");

    // Window across a period boundary: with 5 ps of jitter the H count alternates between
    // q and q + 1 periods, and the position rule must hold lock through it.
    boundary_periods = int'($floor((3750.0 - t_first[0]) / (6.0 * s[0])));
    boundary_period = (t_first[0] + 6.0 * boundary_periods * s[0] - t_in_skew) / duty_arg;
    if (jitter < 5.0) jitter = 5.0;
    step_to(boundary_period, duty_arg, "period boundary", boundary_relock_cycles, delay_ps);
    drops_before = lock_drops;
    cycles(40);
    check(lock === 1'b1 && lock_drops == drops_before, "lock dropped on the period boundary");
    jitter = get("jitter_ps", 0.0);

    // frequency sweep from 200 MHz down to 100 MHz, relocking at every step
    sweep_error_ps = 0.0;
    sweep_relock_cycles = 0;
    for (int step = 1; step <= sweep_steps; step++) begin
      sweep_period = 1.0e6 / (200.0 - 100.0 * step / sweep_steps);
      step_to(sweep_period, duty_arg, $sformatf("step to %0.2f MHz", 1.0e6 / sweep_period),
              relock_here, delay_ps);
      if (relock_here > sweep_relock_cycles) sweep_relock_cycles = relock_here;
      if (phase_error(t_settled, 8) > sweep_error_ps) sweep_error_ps = phase_error(t_settled, 8);
    end

    // Preset: the codes read back after the first lock are written again from bypass and
    // loaded in hold, then a late phase step. This is the start the transistor loop uses.
    step_to(5000.0, duty_arg, "back to 200 MHz", relock_here, delay_ps);
    write_register(2'd0, CTRL_OFF, t_stop);
    cycles(4);
    write_register(2'd2, code_h, t_stop);
    write_register(2'd3, code_l, t_stop);
    write_register(2'd0, CTRL_PRESET_HOLD, t_enable);
    settle(t_enable, 12, "preset in hold", preset_relock_cycles, delay_ps);
    next_shift = step_ps;
    cycles(2);
    settle(t_shifted, 15, "late phase step in hold", hold_relock_cycles, hold_delay_ps);

    // Reference stopped high for 1 us: ref_fault and the lock pin must fall without
    // clk_half, and the DLL must lock again once the reference returns (design review R6).
    t_fault = -1.0;
    t_lock = -1.0;
    write_register(2'd0, CTRL_TRACK, t_stop);
    for (int n = 0; n < 40 && t_lock < 0.0; n++) cycles(1);
    next_stop = 1.0e6;
    @(posedge ckref);
    t_stop = $realtime;
    @(negedge ckref);
    check(t_fault > t_stop && t_fault < $realtime, "no ref_fault while the reference was stopped");
    check(t_lock_drop > t_stop && t_lock_drop < $realtime, "lock stayed high while the reference was stopped");
    t_stop = $realtime;
    t_lock = -1.0;
    for (int n = 0; n < 40 && t_lock < 0.0; n++) cycles(1);
    check(t_lock > 0.0, "no lock after the reference returned");
    stop_lock_cycles = (t_lock > 0.0) ? int'($ceil((t_lock - t_stop) / period - 0.01)) : 41;

    // Counter A of the H half read 4 high, as the transistor ring's count caught mid-carry (12
    // for 8). The set's held target lies past the window's end and its held pick never fires, so
    // from a second enable the output must stay on the reference with lock low. Once the count
    // reads right the DLL must lock.
    write_register(2'd0, CTRL_OFF, t_stop);
    cycles(4);
    count_error[0] = 4;
    miscount_case = 1'b1;
    write_register(2'd0, CTRL_TRACK, t_enable);
    cycles(30);
    miscount_case = 1'b0;
    check(miscount_acquires >= 2, $sformatf("count read high: %0d acquisitions, the dead set was not dropped",
                                            miscount_acquires));
    check(miscount_lock_rises == 0, "count read high: lock rose on a set whose held pick never fires");
    check(miscount_bypass_drops == 0, "count read high: bypass fell on a set whose held pick never fires");
    check(edges_between(t_enable + 2.0 * period, $realtime) >= 56, "count read high: ckdll left the reference");
    count_error[0] = 0;
    t_stop = $realtime;
    t_lock = -1.0;
    for (int n = 0; n < 40 && t_lock < 0.0; n++) cycles(1);
    check(t_lock > 0.0, "no lock once the count reads right");
    miscount_lock_cycles = (t_lock > 0.0) ? int'($ceil((t_lock - t_stop) / period - 0.01)) : 41;

    // back to bypass: the output must follow the reference with no runt
    write_register(2'd0, CTRL_OFF, t_stop);
    cycles(10);
    check(lock === 1'b0, "lock still high in bypass");
    check(edges_between(t_stop + 4.0 * period, $realtime) >= 10, "ckdll stopped in bypass");

    check(runt_pulses == 0, $sformatf("%0d runt pulses at ckdll", runt_pulses));
    check(errors == 0, $sformatf("%0d block model assertions", errors));

    $display("lock_time_cycles = %0d", lock_time);
    $display("phase_error_ps = %0.2f", phase_error_ps);
    $display("relock_cycles = %0d", relock_cycles);
    $display("relock_down_cycles = %0d", relock_down_cycles);
    $display("step_relock_cycles = %0d", late_relock_cycles);
    $display("settled_delay_ps = %0.2f", late_delay_ps);
    $display("early_step_relock_cycles = %0d", early_relock_cycles);
    $display("early_settled_delay_ps = %0.2f", early_delay_ps);
    $display("edge_step_relock_cycles = %0d", edge_relock_cycles);
    $display("edge_step_unaligned_edges = %0d", edge_unaligned);
    $display("boundary_relock_cycles = %0d", boundary_relock_cycles);
    $display("preset_relock_cycles = %0d", preset_relock_cycles);
    $display("hold_step_relock_cycles = %0d", hold_relock_cycles);
    $display("hold_settled_delay_ps = %0.2f", hold_delay_ps);
    $display("stop_lock_cycles = %0d", stop_lock_cycles);
    $display("miscount_lock_cycles = %0d", miscount_lock_cycles);
    if (sweep_steps > 0) begin
      $display("sweep_relock_cycles = %0d", sweep_relock_cycles);
      $display("sweep_phase_error_ps = %0.2f", sweep_error_ps);
    end
    $display("runt_pulses = %0d", runt_pulses);
    close_edges();
    $display("failures = %0d", failures + errors);
    if (failures + errors != 0) $fatal(1, "model testbench failed");
    $finish;
  end

endmodule
