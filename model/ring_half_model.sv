`timescale 1ps/1fs
// Gated ring half: restarts from its gated state every window, counts, captures and fires both picks.
module ring_half_model #(parameter int HALF = 0) (
  input  logic       gate,                    // low while the ring runs
  input  logic [4:0] held_period,
  input  logic [5:0] held_tap,
  input  logic [4:0] live_period,
  input  logic [5:0] live_tap,
  output logic       pick_held = 1'b0,
  output logic       pick_live = 1'b0,
  output logic [2:0] taps = 3'b010,           // {n2, n1, n0}
  output logic       parity = 1'b0,
  output logic [4:0] count = 5'd0,
  output logic       overflow = 1'b0,
  output logic       fired = 1'b0,
  output logic       posclk = 1'b0
);
  import estrel_model_pkg::*;
  import pick_word_pkg::*;

  int   window = 0;
  real  t_open = 0.0;
  real  t_close = 0.0;
  real  first = 0.0;
  real  step = 1.0;
  logic closed = 1'b1;
  int   target_held, target_live;
  int   made, caught;
  logic held_at_close;

  // TRANSITIONS
  // Transition j of a window comes at t_open + first + (j - 1) * step.
  function automatic int transitions(input real span);
    if (span < first) return 0;
    return int'($floor((span - first) / step)) + 1;
  endfunction

  // State (n0, n1, n2) after m transitions, by m mod 6.
  function automatic logic [2:0] tap_state(input int m);
    case (m % 6)
      0: return 3'b010;
      1: return 3'b011;
      2: return 3'b001;
      3: return 3'b101;
      4: return 3'b100;
      default: return 3'b110;
    endcase
  endfunction

  // A counts n0 rising (transitions 6q + 1), B counts n0 falling (6q + 4).
  function automatic int count_a(input int m);
    return (m >= 1) ? (m - 1) / 6 + 1 : 0;
  endfunction

  function automatic int count_b(input int m);
    return (m >= 4) ? (m - 4) / 6 + 1 : 0;
  endfunction

  // PICK TARGETS
  // A word that the pick circuit would read otherwise fails.
  function automatic int target(input logic [4:0] v, input logic [5:0] word);
    int t;
    t = pick_target(v, word);
    if (t < 0) begin
      fail($sformatf("ring %s target word %b %b not decodable", HALF ? "L" : "H", word, v));
      return 0;
    end
    return t;
  endfunction

  // PICKS
  // The pick flop is clocked by the tap edge and reset from the close, so a pick
  // whose output would rise after the reset never appears.
  task automatic arm_pick(input int id, input bit live, input int t);
    if (t < 1) return;
    #(first + (t - 1) * step);
    if (window != id || closed) return;
    #(t_pick);
    if (window != id || (closed && $realtime >= t_close + t_pick_reset)) return;
    if (live) pick_live = 1'b1;
    else pick_held = 1'b1;
  endtask

  // The kit flop came up set in the transistor loop, and the ring's own close sequence cleared it
  // a nanosecond later. +ring_overflow_up keeps it set until the first close instead.
  initial if ($test$plusargs("ring_overflow_up")) overflow = 1'b1;

  // Overflow needs no close, so a stopped reference still raises it.
  task automatic arm_overflow(input int id);
    #(first + 192 * step);
    if (window == id && !closed) overflow = 1'b1;
  endtask

  // CAPTURE AND CLEAR
  task automatic finish(input int id, input int m, input int seen, input logic held_caught);
    int a;
    // The pick reset and the capture run apart, because either can come first.
    fork
      begin
        #(t_pick_reset);
        pick_held = 1'b0;
        pick_live = 1'b0;
      end
      begin
        #(t_capture);
        a = count_a(m);
        taps = tap_state(seen);
        parity = count_b(m) % 2;
        a = a + count_error[HALF];
        count = a[4:0];
        fired = held_caught;
        #(t_posclk - t_capture);
        posclk = 1'b1;
        #(posclk_width);
        posclk = 1'b0;
        if (window == id && closed) overflow = 1'b0;
      end
    join
  endtask

  // WINDOW
  always @(negedge gate) begin
    window = window + 1;
    t_open = $realtime;
    closed = 1'b0;
    step = s[HALF] * starved_scale();
    first = t_first[HALF] * starved_scale();
    target_held = target(held_period, held_tap);
    target_live = target(live_period, live_tap);
    fork
      arm_pick(window, 1'b0, target_held);
      arm_pick(window, 1'b1, target_live);
      arm_overflow(window);
    join_none
  end

  // A target that moves while the ring runs can fire a pick on the wrong transition.
  always @(held_period or held_tap or live_period or live_tap)
    if (!closed) fail($sformatf("ring %s target changed inside a window", HALF ? "L" : "H"));

  // A capture flop that sees the last tap edge inside its window may keep the state before it.
  always @(posedge gate) begin
    t_close = $realtime;
    closed = 1'b1;
    held_at_close = pick_held;
    made = transitions(t_close - t_open);
    caught = made;
    if (made > 0 && t_close - (t_open + first + (made - 1) * step) < t_meta && coin())
      caught = made - 1;
    fork
      finish(window, made, caught, held_at_close);
    join_none
  end

endmodule
