// Self-checking bench of CTRL around a stand-in of the core, for Verilator and Icarus.
`timescale 1ps/1ps

// The core behind CTRL. A real-number model with the same ports, the bench's knobs included, can be
// named here instead.
`ifndef CTRL_CORE
`define CTRL_CORE ctrl_core_standin
`endif

module ctrl_tb;

  localparam real WIRE        = 300.0;  // CTRL clock-to-output and buffers into the core, ps
  localparam real T_OSC       = 450.0;
  localparam int  LOCK_MAX    = 8;      // reference cycles from the enabling edge
  localparam int  LOCK_MIN    = 4;      // live position, D, F and bank load take a window each
  localparam int  REFRESH_MIN = 16;
  localparam int  FIRST_WRITE_EDGE = 51;  // clk_half rising edges from the release of rst_n
  localparam int  SYNC_EDGES       = 2;   // edges on which the registers are still in reset

  localparam logic [1:0] MODE_BYPASS = 2'd0;
  localparam logic [1:0] MODE_LOCK   = 2'd1;
  localparam logic [1:0] MODE_HOLD   = 2'd2;
  localparam logic [1:0] MODE_TRACK  = 2'd3;

  // REFERENCE
  real  ref_period = 5000.0;
  real  ref_duty   = 0.5;
  logic ckref;
  logic stop_request = 1'b0;
  logic stop_level   = 1'b0;
  logic stop_parity  = 1'b0;
  real  stop_length  = 1.0e6;
  real  t_stop       = 0.0;
  int   ref_edges    = 0;

  // CTRL AND CORE
  logic        rst_n = 1'b0;
  logic        reg_en = 1'b0, reg_we = 1'b0;
  logic [1:0]  reg_addr = 2'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;
  logic        run, acquire, load, repl_en, bypass, clear, preset, lock_flag;
  logic [13:0] preset_h, preset_l;
  logic        clk_half, valid_h, valid_l, overflow_h, overflow_l, short_h, short_l;
  logic        slip_h, slip_l, calfail_h, calfail_l, ref_fault;
  logic [13:0] held_h, held_l;
  int          loads_h, loads_l;
  logic        cal_limit = 1'b0, slip_inject = 1'b0, slow_load = 1'b0, fire_stop = 1'b0;
  logic        lock_pin;

  logic [35:0] to_core, to_core_wire = '0;

  estrel_ctrl ctrl (
    .clk_half, .rst_n, .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .run, .acquire, .load, .repl_en, .bypass, .clear, .preset, .preset_h, .preset_l, .lock_flag,
    .valid_h, .valid_l, .overflow_h, .overflow_l, .short_h, .short_l, .slip_h, .slip_l,
    .calfail_h, .calfail_l, .held_h, .held_l
  );

  assign to_core = {run, acquire, load, repl_en, bypass, clear, preset, 1'b0, preset_h, preset_l};
  always @(to_core) to_core_wire <= #(WIRE) to_core;

  logic ck, ckdll;

  `CTRL_CORE core (
    .ckref,
    .rst_n,
    .run         (to_core_wire[35]),
    .acquire     (to_core_wire[34]),
    .load        (to_core_wire[33]),
    .repl_en     (to_core_wire[32]),
    .bypass      (to_core_wire[31]),
    .clear       (to_core_wire[30]),
    .preset      (to_core_wire[29]),
    .preset_h    (to_core_wire[27:14]),
    .preset_l    (to_core_wire[13:0]),
    .cal_limit, .slip_inject, .slow_load, .fire_stop,
    .ck, .clk_half, .ckdll, .valid_h, .valid_l, .overflow_h, .overflow_l, .short_h, .short_l,
    .slip_h, .slip_l, .calfail_h, .calfail_l, .held_h, .held_l, .ref_fault, .loads_h, .loads_l
  );

  assign lock_pin = lock_flag && !ref_fault && !short_h && !short_l;

  // The stop lengthens the phase in progress, so clk_half stops at the chosen parity.
  initial begin
    ckref = 1'b0;
    forever begin
      ckref = 1'b1;
      #(ref_period * ref_duty);
      if (stop_request && stop_level && clk_half == stop_parity) begin
        t_stop = $realtime;
        #(stop_length);
        stop_request = 1'b0;
      end
      ckref = 1'b0;
      #(ref_period * (1.0 - ref_duty));
      if (stop_request && !stop_level && clk_half == stop_parity) begin
        t_stop = $realtime;
        #(stop_length);
        stop_request = 1'b0;
      end
    end
  end

  always @(posedge ckref) ref_edges <= ref_edges + 1;

  // Rising clk_half edges since the release of rst_n.
  int release_edges = 0;

  always @(posedge clk_half or negedge rst_n)
    if (!rst_n) release_edges <= 0;
    else        release_edges <= release_edges + 1;

  // CHECKS
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // MONITORS
  // Every clk_half edge: lock and bypass fall or rise only for the reasons the modes allow, and a
  // refresh comes only in track, locked, with the replicas on, at least 16 reference cycles apart.
  logic       leave_written = 1'b0;
  logic [1:0] mode_written  = MODE_BYPASS;
  int         lock_rises = 0, loads_seen = 0, last_load_edge = -1, last_load_spacing = 0;
  int         falling_lock_rises = 0;

  always @(posedge clk_half) begin
    logic valid_both, bypass_before, lock_before, load_before;
    valid_both    = valid_h && valid_l;
    bypass_before = bypass;
    lock_before   = lock_flag;
    load_before   = load;
    #1;
    if (rst_n) begin
      if (bypass_before && !bypass) check(valid_both, "bypass fell without both halves valid");
      if (!bypass_before && bypass)
        check(leave_written || acquire || !valid_both, "bypass rose with both halves valid, no acquire and the mode on");
      if (!valid_both) check(bypass, "output left on COMB without both halves valid");
      if (acquire) check(bypass, "output left on COMB through an acquisition");
      if (!lock_before && lock_flag) begin
        lock_rises++;
        check(valid_both, "lock rose without both halves valid");
        check(!bypass, "lock set while bypass is on");
      end
      if (!load_before && load) begin
        loads_seen++;
        check(mode_written == MODE_TRACK, "refresh outside track");
        check(lock_flag, "refresh while unlocked");
        check(repl_en, "refresh without the replicas on");
        if (last_load_edge >= 0) begin
          last_load_spacing = ref_edges - last_load_edge;
          check(last_load_spacing >= REFRESH_MIN, $sformatf("refresh %0d reference cycles after the last", last_load_spacing));
        end
        last_load_edge = ref_edges;
      end
      if (load) check(!load_before, "refresh longer than one clk_half cycle");
    end
  end

  // bypass may also fall on the falling edge of clk_half, never rise there. Lock may rise there only
  // when bypass fell on a rising edge before it, and never fall there.
  always @(negedge clk_half) begin
    logic valid_both, bypass_before, lock_before;
    valid_both    = valid_h && valid_l;
    bypass_before = bypass;
    lock_before   = lock_flag;
    #1;
    if (rst_n) begin
      if (bypass_before && !bypass) check(valid_both, "bypass fell without both halves valid");
      if (!bypass_before && bypass) check(1'b0, "bypass rose on a falling edge of clk_half");
      if (!lock_before && lock_flag) begin
        lock_rises++;
        falling_lock_rises++;
        check(valid_both, "lock rose on a falling edge without both halves valid");
        check(!bypass_before, "lock rose on the falling edge that dropped bypass");
      end
      if (lock_before && !lock_flag) check(1'b0, "lock fell on a falling edge of clk_half");
    end
  end

  realtime t_lock_pin_fall = 0;
  always @(negedge lock_pin) t_lock_pin_fall = $realtime;

  int acquire_rises = 0;
  always @(posedge acquire) acquire_rises++;

  // HOST
  realtime t_write = 0;

  task automatic write_reg(input logic [1:0] addr, input logic [15:0] data);
    @(negedge clk_half);
    reg_en    = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    if (addr == 2'd0) leave_written = !data[0] || data[2:1] == MODE_BYPASS;
    @(posedge clk_half);
    t_write = $realtime;
    if (addr == 2'd0) mode_written = data[0] ? data[2:1] : MODE_BYPASS;
    #2;
    reg_en        = 1'b0;
    reg_we        = 1'b0;
    leave_written = 1'b0;
  endtask

  task automatic read_reg(input logic [1:0] addr, output logic [15:0] data);
    @(negedge clk_half);
    reg_en   = 1'b1;
    reg_we   = 1'b0;
    reg_addr = addr;
    @(posedge clk_half);
    #2;
    reg_en = 1'b0;
    data   = reg_rdata;
  endtask

  function automatic logic [15:0] ctrl_word(input logic en, input logic [1:0] mode, input logic [3:0] track,
                                            input logic preset_bit, input logic clear_bit);
    return {4'd0, track, 3'd0, clear_bit, preset_bit, mode, en};
  endfunction

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge ckref);
  endtask

  // Waits for lock and returns the reference cycles from t_write, or -1 after max_cycles.
  task automatic wait_lock(input int max_cycles, output int cycles);
    realtime t_start;
    t_start = t_write;
    cycles  = -1;
    for (int edge_count = 0; edge_count < 2 * max_cycles + 4 && cycles < 0; edge_count++) begin
      @(posedge ckref);
      #2;
      if (lock_flag) cycles = int'(($realtime - 2 - t_start) / ref_period);
    end
  endtask

  // RESET
  int reset_unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [67:0] outputs;
    int          unknown;
    outputs = {reg_rdata, run, acquire, load, repl_en, bypass, clear, preset, lock_flag,
               preset_h, preset_l, 16'd0};
    unknown = 0;
    for (int bit_index = 0; bit_index < 68; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
    reset_unknowns += unknown;
    check(unknown == 0, $sformatf("%0d unknown output bits %s", unknown, when));
  endtask

  task automatic check_reset_values(input string when);
    check(run == 1'b0 && acquire == 1'b0 && load == 1'b0 && repl_en == 1'b0 && preset == 1'b0,
          $sformatf("controls not idle %s", when));
    check(bypass == 1'b1 && clear == 1'b1 && lock_flag == 1'b0, $sformatf("bypass, clear or lock wrong %s", when));
    check(reg_rdata == 16'd0 && preset_h == 14'd0 && preset_l == 14'd0, $sformatf("registers not cleared %s", when));
  endtask

  // Power-up enters with rst_n already low; later resets also check the asynchronous assertion.
  // The task returns after the last edge of the hold-off, so the next write is the first taken.
  task automatic reset_ctrl();
    if (rst_n) begin
      rst_n = 1'b0;
      #1;
      count_unknowns("just after reset asserts");
      check_reset_values("just after reset asserts");
    end
    wait_ref(4);
    count_unknowns("in reset");
    check_reset_values("in reset");
    @(negedge clk_half);
    rst_n = 1'b1;
    repeat (SYNC_EDGES + 1) @(posedge clk_half);
    #2;
    count_unknowns("after reset");
    check_reset_values("after reset");
    wait (release_edges == FIRST_WRITE_EDGE - 1);
    #2;
  endtask

  task automatic set_reference(input real period, input real duty);
    @(posedge ckref);
    ref_period = period;
    ref_duty   = duty;
  endtask

  // CASES
  task automatic case_enable_lock(input real period, input real duty, input logic [1:0] mode);
    int          cycles, acquires;
    logic [15:0] status;
    logic        run_before;
    $display("case enable_lock period %0.0f ps duty %0.2f mode %0d", period, duty, mode);
    set_reference(period, duty);
    reset_ctrl();
    wait_ref(4);
    @(negedge clk_half);
    run_before = run;
    acquires = acquire_rises;
    write_reg(2'd0, ctrl_word(1'b1, mode, 4'd0, 1'b0, 1'b0));
    check(!run_before && run, "run did not move on the edge that wrote en");
    check(acquire, "no acquire on the enabling edge");
    check(repl_en, "replicas off during acquisition");
    check(bypass, "bypass left before valid");
    wait_lock(LOCK_MAX + 8, cycles);
    $display("  lock after %0d reference cycles", cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("lock after %0d reference cycles", cycles));
    check(acquire_rises - acquires == 1, "acquisition restarted before lock");
    check(!bypass, "bypass still on after lock");

    // A lock on a falling edge leaves the replicas on until the next rising edge.
    if (repl_en && !clk_half) begin
      @(posedge clk_half);
      #2;
    end
    check(!repl_en, "replicas still on after lock");
    read_reg(2'd1, status);
    check(status[0], "STATUS.lock low after lock");
    check(int'(status[15:8]) == cycles, $sformatf("lock_cycles %0d against %0d measured", status[15:8], cycles));
    check(status[6:1] == 6'd0, "flags set after a clean lock");
    read_reg(2'd0, status);
    check(status == ctrl_word(1'b1, mode, 4'd0, 1'b0, 1'b0), "CTRL does not read back");
  endtask

  task automatic case_track_refresh();
    int first_loads;
    $display("case track_refresh");
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    first_loads = loads_seen;
    wait_ref(80);
    check(loads_seen - first_loads >= 4, $sformatf("%0d refreshes in 80 reference cycles", loads_seen - first_loads));
    check(last_load_spacing == 16, $sformatf("refresh every %0d reference cycles with track 0", last_load_spacing));
    check(loads_h > 0 && loads_l > 0, "no bank reload in the core");
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd3, 1'b0, 1'b0));
    check(lock_flag, "rewriting track dropped lock");
    wait_ref(200);
    check(last_load_spacing == 64, $sformatf("refresh every %0d reference cycles with track 3", last_load_spacing));
    check(lock_flag, "lock lost in track");
  endtask

  task automatic case_slip();
    int          cycles;
    logic [15:0] status;
    $display("case slip");
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    wait_ref(10);
    @(posedge ckref);
    slip_inject = 1'b1;
    @(negedge lock_flag);
    slip_inject = 1'b0;
    t_write = $realtime;
    read_reg(2'd1, status);
    check(!status[0] && status[5], "STATUS does not show the slip");
    wait_lock(LOCK_MAX + 8, cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("relock after a slip took %0d cycles", cycles));
    read_reg(2'd1, status);
    check(status[0] && !status[5], "slip flag kept after relock");
  endtask

  task automatic case_calfail();
    int          cycles, rises;
    logic [15:0] status;
    $display("case calfail");
    set_reference(5000.0, 0.5);
    reset_ctrl();
    cal_limit = 1'b1;
    rises = lock_rises;
    write_reg(2'd0, ctrl_word(1'b1, MODE_LOCK, 4'd0, 1'b0, 1'b0));
    wait_ref(60);
    check(lock_rises == rises && !lock_flag, "lock rose with a calibration that cannot succeed");
    check(bypass, "bypass left with a calibration that cannot succeed");
    read_reg(2'd1, status);
    check(!status[0] && status[6], "STATUS.cal_fail not set");
    cal_limit = 1'b0;
    t_write = $realtime;
    wait_lock(3 * LOCK_MAX, cycles);
    check(cycles >= 0, "no lock once calibration succeeds");
    read_reg(2'd1, status);
    check(status[6], "cal_fail did not hold until clear");
    write_reg(2'd0, ctrl_word(1'b1, MODE_LOCK, 4'd0, 1'b0, 1'b1));
    read_reg(2'd1, status);
    check(status[0] && !status[6], "clear did not reset cal_fail");
  endtask

  task automatic case_range(input real period, input int flag_bit, input string name);
    int          cycles;
    logic [15:0] status;
    $display("case range %s", name);
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    set_reference(period, 0.5);
    t_write = $realtime;

    // The pin drops through the core's latches alone, well before CTRL reads them.
    wait_ref(2);
    #(32.0 * T_OSC + 1000.0);
    check(!lock_pin && t_lock_pin_fall > t_write, $sformatf("lock pin held with a %s reference", name));
    wait_ref(period > 20000.0 ? 10 : 80);
    check(!lock_flag && !lock_pin, $sformatf("lock held with a %s reference", name));
    read_reg(2'd1, status);
    check(!status[0] && status[flag_bit] && status[flag_bit + 1], $sformatf("range flags not raised in both halves for a %s reference", name));
    set_reference(5000.0, 0.5);
    t_write = $realtime;
    wait_lock(4 * LOCK_MAX, cycles);
    check(cycles >= LOCK_MIN, $sformatf("relock after the %s reference took %0d cycles", name, cycles));
    read_reg(2'd1, status);
    check(status[0] && status[4:1] == 4'd0, "range flags kept after relock");
  endtask

  task automatic case_stopped(input logic level, input logic parity);
    int      cycles;
    realtime t_restart;
    $display("case stopped %s, clk_half %0d", level ? "high" : "low", parity);
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    wait_ref(3);
    stop_level   = level;
    stop_parity  = parity;
    stop_length  = 1.0e6;
    stop_request = 1'b1;
    wait (t_stop > t_write);
    #(32.0 * T_OSC + 1000.0);
    check(!lock_pin, "lock pin still high after the reference stopped");
    check(t_lock_pin_fall > t_stop - ref_period, "lock pin did not fall during the stop");
    wait (!stop_request);
    t_restart = $realtime;

    // CTRL still holds lock until it reads the overflow, two flops after the restart.
    for (int edge_count = 0; edge_count < 16 && lock_flag; edge_count++) @(posedge ckref);
    check(!lock_flag, "lock flag kept after the reference returned");
    t_write = $realtime;
    wait_lock(4 * LOCK_MAX, cycles);
    check(cycles >= LOCK_MIN, $sformatf("relock after the reference returned took %0d cycles", cycles));
    check(lock_rises > 0 && lock_pin, "lock pin low after relock");
  endtask

  // The reference stops in the clk_half cycle that clears the latches after a slip.
  task automatic case_stop_during_clear();
    int cycles;
    $display("case stop_during_clear");
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    wait_ref(3);
    @(posedge ckref);
    slip_inject = 1'b1;
    @(posedge clear);
    slip_inject  = 1'b0;
    stop_level   = 1'b1;
    stop_parity  = 1'b1;
    stop_length  = 1.0e6;
    stop_request = 1'b1;
    wait (t_stop > t_write);
    #(32.0 * T_OSC + 1000.0);
    check(clear, "clear dropped while the reference was stopped");
    check(ref_fault && !lock_pin, "ref_fault held off by clear during the stop");
    wait (!stop_request);
    t_write = $realtime;
    wait_lock(4 * LOCK_MAX, cycles);
    check(cycles >= LOCK_MIN, $sformatf("relock after a stop during clear took %0d cycles", cycles));
  endtask

  task automatic case_hold_preset();
    int          cycles, rises, acquires;
    logic [15:0] status;
    $display("case hold_preset");
    set_reference(5000.0, 0.5);
    reset_ctrl();
    write_reg(2'd2, 16'h0019);
    write_reg(2'd3, 16'h001a);
    check(preset_h == 14'h0019 && preset_l == 14'h001a, "preset words not written");
    write_reg(2'd0, ctrl_word(1'b1, MODE_HOLD, 4'd0, 1'b1, 1'b0));
    check(preset && !acquire, "preset write gave no preset pulse");
    wait_ref(8);
    check(!preset, "preset longer than one cycle");
    check(!bypass, "bypass kept with preset sets loaded");
    check(!lock_flag, "lock set after a preset");
    read_reg(2'd2, status);
    check(status == 16'h0019, "CODE_H does not read the held set");

    // The H set stops firing in hold: valid drops, and the output must return to the reference
    // with no acquisition until the pick fires again.
    acquires = acquire_rises;
    fire_stop = 1'b1;
    wait_ref(6);
    check(bypass && !lock_flag, "hold kept the output on COMB with a held pick that stopped firing");
    fire_stop = 1'b0;
    wait_ref(6);
    check(!bypass && !lock_flag && acquire_rises == acquires, "hold did not return to COMB once the pick fired again");
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    check(acquire, "no acquire leaving a preset hold for track");
    wait_lock(LOCK_MAX + 8, cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("lock from hold after %0d cycles", cycles));
    write_reg(2'd0, ctrl_word(1'b1, MODE_HOLD, 4'd0, 1'b0, 1'b0));
    check(lock_flag && !acquire && !repl_en, "hold from lock did not keep lock quietly");
    wait_ref(40);
    check(lock_flag, "lock lost in hold");
    write_reg(2'd0, ctrl_word(1'b1, MODE_BYPASS, 4'd0, 1'b0, 1'b0));
    check(bypass && !lock_flag && !repl_en && run, "bypass mode did not take the reference through");
    write_reg(2'd0, ctrl_word(1'b1, MODE_LOCK, 4'd0, 1'b0, 1'b0));
    rises = falling_lock_rises;
    wait_lock(LOCK_MAX + 8, cycles);
    $display("  lock from bypass after %0d reference cycles", cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("lock from bypass after %0d cycles", cycles));
    check(falling_lock_rises == rises + 1, "lock from bypass did not rise on the falling edge after bypass fell");
    write_reg(2'd0, ctrl_word(1'b0, MODE_LOCK, 4'd0, 1'b0, 1'b0));
    check(run && bypass && !lock_flag && clear, "disable did not take the reference through with the rings still on");
    @(posedge clk_half);
    #2;
    check(!run, "rings still on a clk_half cycle after disable");
  endtask

  // A write held from the release on is ignored through the synchronizer and the hold-off, and the
  // first edge after the hold-off takes it.
  int  first_write_stale = 0;

  task automatic case_first_write(input bit early_writes);
    int          cycles, acquires;
    logic [15:0] data;
    $display("case first_write%s", early_writes ? " after ignored writes" : "");
    set_reference(5000.0, 0.5);
    if (rst_n) begin
      rst_n = 1'b0;
      wait_ref(4);
    end
    @(negedge clk_half);
    rst_n     = 1'b1;
    reg_en    = early_writes;
    reg_we    = early_writes;
    reg_addr  = 2'd0;
    reg_wdata = ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0);
    for (int edge_index = 1; edge_index < FIRST_WRITE_EDGE; edge_index++) begin
      @(posedge clk_half);
      #2;
      check(!run && !acquire && bypass && reg_rdata == 16'd0,
            $sformatf("a write on clk_half edge %0d after reset was taken", edge_index));
    end
    check(release_edges == FIRST_WRITE_EDGE - 1, "edge count lost before the first write");
    @(negedge clk_half);
    reg_en = 1'b1;
    reg_we = 1'b1;
    acquires = acquire_rises;
    @(posedge clk_half);
    t_write = $realtime;
    mode_written = MODE_TRACK;
    if (overflow_h && overflow_l) begin
      first_write_stale++;
      $display("  both overflow flags high at enable");
    end
    #2;
    reg_en = 1'b0;
    reg_we = 1'b0;
    check(run && acquire, $sformatf("a write on clk_half edge %0d after reset did not raise run", FIRST_WRITE_EDGE));
    read_reg(2'd0, data);
    check(data == ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0), "CTRL does not read back the first write");
    wait_lock(LOCK_MAX + 8, cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("lock after the first write took %0d cycles", cycles));
    check(acquire_rises - acquires == 1, "acquisition restarted after the first write");
  endtask

  // Single writes on the last two edges of the hold-off leave no trace, and STATUS shows ready from
  // the first edge that takes a write.
  task automatic case_holdoff_write();
    logic [15:0] data;
    $display("case holdoff_write");
    set_reference(5000.0, 0.5);
    if (rst_n) begin
      rst_n = 1'b0;
      wait_ref(4);
    end
    @(negedge clk_half);
    rst_n = 1'b1;
    wait (release_edges == FIRST_WRITE_EDGE - 4);
    #2;
    read_reg(2'd1, data);
    check(release_edges == FIRST_WRITE_EDGE - 3, "edge count lost in the hold-off");
    check(data == 16'd0, "STATUS shows ready three edges before the end of the hold-off");
    write_reg(2'd2, 16'h0019);
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    mode_written = MODE_BYPASS;
    check(!run && !acquire && bypass && preset_h == 14'd0, "a write on the last edges of the hold-off was taken");
    read_reg(2'd1, data);
    check(data == 16'h0080, $sformatf("STATUS 0x%04h on the first edge after the hold-off", data));
    check(!run && !acquire && bypass, "a write in the hold-off took effect after it");
    read_reg(2'd0, data);
    check(data == 16'd0, "CTRL reads back a write made in the hold-off");
  endtask

  // Design review S2: bypass rises before run falls on a disable, and a second enable starts with
  // run high and bypass still on until both halves hold fresh sets.
  task automatic case_second_enable(input int gap);
    int cycles, acquires;
    $display("case second_enable after %0d clk_half cycles", gap);
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    write_reg(2'd0, ctrl_word(1'b0, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    check(bypass && run && !lock_flag, "disable did not take the reference through before the rings stop");
    repeat (gap) begin
      @(negedge clk_half);
      check(bypass, "bypass fell while disabled");
    end
    if (gap > 1) check(!run, "rings still on after disable");
    acquires = acquire_rises;
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    check(run && acquire && bypass, "second enable did not start with run and acquire in bypass");
    @(posedge clk_half);
    #2;
    check(bypass, "bypass fell on the first edge after the second enable");
    wait_lock(LOCK_MAX + 8, cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("lock after a second enable took %0d cycles", cycles));
    check(acquire_rises - acquires == 1, "acquisition restarted after a second enable");
  endtask

  // With one more window before the bank load, valid comes before a falling edge, bypass falls
  // there and lock must wait for the rising edge after it.
  task automatic case_slow_load();
    int cycles, rises;
    $display("case slow_load");
    slow_load = 1'b1;
    rises = falling_lock_rises;
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    check(falling_lock_rises == rises, "lock rose on a falling edge after a falling-edge bypass");
    slow_load = 1'b0;
  endtask

  // Overflow flags raised by a slow reference are still held by the core after the disable.
  task automatic case_stale_after_disable();
    int          cycles, acquires;
    logic [15:0] status;
    $display("case stale flags after a disable");
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    set_reference(100000.0, 0.5);
    wait_ref(4);
    write_reg(2'd0, ctrl_word(1'b0, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    wait_ref(2);
    set_reference(5000.0, 0.5);
    wait_ref(6);
    check(!run && overflow_h && overflow_l, "no overflow flag held over the disable");
    write_reg(2'd0, ctrl_word(1'b0, MODE_TRACK, 4'd0, 1'b0, 1'b1));
    read_reg(2'd1, status);
    check(status[2:1] == 2'd0, "a clear write kept the range flags");
    acquires = acquire_rises;
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    for (int read_count = 0; read_count < 3; read_count++) begin
      read_reg(2'd1, status);
      check(status[2:1] == 2'd0, "stale flags taken as a slow reference after enable");
    end
    wait_lock(LOCK_MAX + 8, cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("lock after an enable with stale flags took %0d cycles", cycles));
    check(acquire_rises - acquires == 1, "stale flags restarted acquisition");
    read_reg(2'd1, status);
    check(status[0] && status[4:1] == 4'd0, "range flags set after an enable with stale flags");
  endtask

  // A reference below range from the enable on is flagged once the blank is over, with no lock.
  task automatic case_slow_at_enable();
    int          cycles, rises;
    logic [15:0] status;
    $display("case reference below range at enable");
    set_reference(100000.0, 0.5);
    reset_ctrl();
    wait_ref(2);
    rises = lock_rises;
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    wait_ref(12);
    read_reg(2'd1, status);
    check(!status[0] && status[2:1] == 2'b11, "range_lo not set in both halves for a reference below range at enable");
    check(lock_rises == rises && bypass, "lock or bypass moved with a reference below range at enable");
    set_reference(5000.0, 0.5);
    t_write = $realtime;
    wait_lock(4 * LOCK_MAX, cycles);
    check(cycles >= LOCK_MIN, $sformatf("relock after a slow reference at enable took %0d cycles", cycles));
  endtask

  // The high phase after the enabling edge's own is the H half's first window. It stretches to
  // 1 us, so the flag rises while CTRL still ignores overflow.
  task automatic case_stopped_at_enable(input bit after_disable);
    int          cycles, acquires, rises;
    logic [15:0] status;
    $display("case reference stopped at enable%s", after_disable ? " after a disable" : "");
    if (after_disable) begin
      case_enable_lock(5000.0, 0.5, MODE_TRACK);
      write_reg(2'd0, ctrl_word(1'b0, MODE_TRACK, 4'd0, 1'b0, 1'b0));
      wait_ref(6);
    end else begin
      set_reference(5000.0, 0.5);
      reset_ctrl();
      wait_ref(4);
    end
    acquires = acquire_rises;
    rises    = lock_rises;
    write_reg(2'd0, ctrl_word(1'b1, MODE_TRACK, 4'd0, 1'b0, 1'b0));
    stop_level   = 1'b1;
    stop_parity  = 1'b0;
    stop_length  = 1.0e6;
    stop_request = 1'b1;
    wait (t_stop > t_write);
    check(t_stop - t_write < 2.0 * ref_period, "the reference did not stop in the first cycle after enable");
    #(32.0 * T_OSC + 1000.0);
    check(ref_fault && !lock_pin, "no ref_fault while the reference is stopped at enable");
    wait (!stop_request);

    // The flag must restart acquisition before any lock.
    for (int edge_count = 0; edge_count < 16 && acquire_rises - acquires < 2; edge_count++) @(posedge ckref);
    check(acquire_rises - acquires >= 2, "a reference stopped at enable did not restart acquisition");
    check(lock_rises == rises, "lock rose before the stopped reference was flagged");
    read_reg(2'd1, status);
    check(!status[0] && status[1], "range_lo_h not set for a reference stopped at enable");
    t_write = $realtime;
    wait_lock(LOCK_MAX + 8, cycles);
    check(cycles >= LOCK_MIN && cycles <= LOCK_MAX, $sformatf("relock after a stop at enable took %0d cycles", cycles));
  endtask

  task automatic case_reset_while_locked();
    $display("case reset_while_locked");
    case_enable_lock(5000.0, 0.5, MODE_TRACK);
    #(1234.0);
    rst_n = 1'b0;
    #1;
    count_unknowns("after a reset in lock");
    check_reset_values("after a reset in lock");
    wait_ref(4);
    @(negedge clk_half);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    case_first_write(1'b1);
    check(first_write_stale == 1, "overflow flags not high at the first enable after power-up");
    case_holdoff_write();
    case_first_write(1'b0);
    reset_ctrl();
    case_enable_lock(5000.0, 0.45, MODE_TRACK);
    case_enable_lock(5000.0, 0.55, MODE_LOCK);
    case_enable_lock(10000.0, 0.55, MODE_LOCK);
    case_enable_lock(10000.0, 0.45, MODE_TRACK);
    case_slow_load();
    case_track_refresh();
    case_slip();
    case_calfail();
    case_range(833.0, 3, "fast");
    case_range(100000.0, 1, "slow");
    case_stopped(1'b1, 1'b0);
    case_stopped(1'b1, 1'b1);
    case_stopped(1'b0, 1'b0);
    case_stopped(1'b0, 1'b1);
    case_stop_during_clear();
    case_hold_preset();
    case_second_enable(0);
    case_second_enable(1);
    case_second_enable(4);
    case_stale_after_disable();
    case_slow_at_enable();
    case_stopped_at_enable(1'b0);
    case_stopped_at_enable(1'b1);
    case_reset_while_locked();
`ifdef VERILATOR
    $display("failures = %0d", failures);
`else
    $display("icarus_failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
`endif
    $finish;
  end

  // A hung case must end the run with a failure rather than never print.
  initial begin
    #(200.0e6);
    $display("FAIL: time limit reached");
`ifdef VERILATOR
    $display("failures = %0d", failures + 1);
`else
    $display("icarus_failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
`endif
    $finish;
  end

endmodule
