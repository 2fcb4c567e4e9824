# Core logic of a ring half

Each ring half has one `half_logic` block (rtl/core/half_logic.sv). It turns the ring's capture into a position, keeps the live and held positions with the edge-selecting rule, runs the D and F measurements with the replicas, and holds the bank that drives the main selector and mixer. The RTL is synthesized to kit standard cells for the transistor simulations of the core. `half_clocks` (spice/half_clocks.sp) makes the safe strobe from `posclk`.

## Pipeline

Every input is caught at `posclk`, once a window, and the decisions on that window are registered at the next `posclk`. The slow logic therefore has a whole reference cycle, which it needs at the slow corner (see Timing). Two outputs are combinational from the capture flops, because a measurement step must reach the next window:

- the live target, while no live position is held or in the window after an acquisition starts, so the window after the first position already runs the live pick;
- `d_repl` in a D window, so the next window's REPL2 already runs at the new D.

The bank is loaded from a shadow copy, registered at `posclk`, on the rising edge of `strobe`. The held targets, `d_main`, `f_main` and `valid` therefore change only while the ring is gated and the main SEL and MIX are idle.

## Position and edge selection

The position follows the core note exactly. The taps give the phase c (state 110 is 1, 100 is 2, 101 is 3, 001 is 4, 011 is 5, 010 is 0). For c of 3 to 5 the period count is A − 1. For c of 0 to 2 it is B, which is A when the parities of A and B agree and A − 1 when they do not. P is 6 times the period count plus c. A capture that moved by one state moves P by one and no more, and the testbench checks this for every window length and every resolution of the transition in flight.

Positions are kept as (period count, phase), so the distance rule is a comparison of equal period counts and adjacent phases. Two rules use it:

- The live position is replaced only when P is two or more from it. An acquisition clears it, and a refresh takes the position of the window in which it starts.
- A held position that is far from P in two windows in a row is a slip. Far means at least 2 + Ph/16 steps, where Ph is the held position, because supply ripple and drift move a long window by a share of its length (20 mV of ripple moves P by about 1.5% at S = 1.4). A held pick that did not fire (`fired` low) is a slip at once.

A window whose taps are 000 or 111, whose counter overflowed, or whose ring never left the gated state (taps 010, A = 0, parity 0) gives no position. The last case is a window with `run` off, and it raises no flag.

The pick target of a position X is t = X − k with k = `K_PICK` = 14 (doc/costing.md), written as t = 6·qt + ct with ct in 1 to 6. `*_tap` is one-hot with bit ct − 1 set. `*_period` is qt for ct of 1 to 5 and qt + 1 for ct = 6. A position below k + 2 is short and gets an empty tap.

## Measurement

| State | Window judged | Action |
|---|---|---|
| MEASURE_D | live pick at the live target | D from the TDC word, `d_repl` follows at once |
| MEASURE_F | REPL2 at `d_repl` = D | F from the three decisions, the set (live position, D, F) goes to the shadow bank |
| IDLE | none | a refresh edge on `load` starts MEASURE_D, when the bank is valid |

An edge on `preset` loads the bank from `preset_position`, `preset_d` and `preset_f` without a measurement and leaves the state IDLE. The words come from CTRL's registers and are read directly, so they must be written before the preset.

The replicas must run in every window of a measurement. CTRL can keep `repl_en` on while `busy` is high, or for at least three `clk_half` cycles after each `load`. An edge on `acquire` clears the held set and starts MEASURE_D. The window that saw the edge gives the first live position. The set reaches the bank on the strobe after the fourth `posclk` from the one that caught `acquire`, so `valid` rises about 3.1 reference cycles after that `posclk`.

A measurement restarts from MEASURE_D when the live position moves, when a window gives no position, when the TDC runs off its line (all eight ones, which also sets `calfail`), or when the D read in the F window differs by two or more from the D in use. A D read one away is kept, as the plan asks. The exception is the first D after an acquisition, which ran on the combinational live target: its F window must read exactly the same D, because a target that settled late gives a wrong D that no later window would catch. `calfail` is also set when a measurement has restarted four times (`RESTART_LIMIT`) without loading.

D is the position of the first zero in the thermometer word. A bubble at the edge (a zero left just before a one) then makes D one low and never high. The mixer's steps above D take up all of a low D but about τ/8, while a high D would leave the edge a whole step late.

We take the refresh position from the window in which the refresh starts rather than from the live position held since acquisition. Otherwise a held position can only follow a slow drift once P has moved by two, which is exactly when the slip rule fires, and the half would drop lock on a drift of about one ring step. With the refresh position the held position follows the drift one step at a time. The testbench drifts a window by four steps over 400 cycles with a refresh every 16 and sees no slip.

## Flags

`short` (P below k + 2), `slip` and `calfail` are set-only latches that set at `posclk` and clear at the `posclk` after `clear` was caught, with set winning. The ring clears `overflow` with its counters, possibly before `posclk`, so a flop clocked by `overflow` itself toggles on every overflow. `overflow_flag` is high from that edge until a clear, with no `posclk` needed, so a reference that stops high or low still raises it. A window in which the toggle moved gives no position. `acquire`, `load` and `clear` each go through one flop at `posclk` before use, because the L half's `posclk` can meet a change from the `clk_half` domain. A late resolution then moves the action by one window and never splits it.

## Ports

The SPICE subcircuit `half_logic` has its ports in this order, one node a bit, bit 0 first (for example `held_period0` to `held_period4`), then `vdd vss`.

| Port | Dir | Meaning |
|---|---|---|
| rst_n | in | asynchronous reset, low active |
| posclk | in | once a window, after the capture is valid |
| strobe | in | from `half_clocks`, the bank's clock |
| acquire, load, clear | in | from CTRL |
| taps[2:0] | in | n0, n1, n2 caught at the close |
| parity | in | parity of counter B |
| count[4:0] | in | counter A |
| overflow | in | counter overflow, high until the counters clear |
| fired | in | held pick caught at the close |
| tdc_q[7:0] | in | raw TDC thermometer word |
| sar_f[2:0] | in | REPL2 decisions, F = 4·f2 + 2·f1 + f0 |
| preset | in | from CTRL, an edge loads the preset set |
| preset_position[7:0], preset_d[2:0], preset_f[2:0] | in | the preset set |
| held_period[4:0], held_tap[5:0] | out | held pick target, from the bank |
| live_period[4:0], live_tap[5:0] | out | live pick target |
| d_main[2:0], f_main[2:0] | out | main SEL and MIX codes, from the bank |
| d_repl[2:0] | out | REPL2's SEL code |
| held_position[7:0] | out | held position, from the bank |
| valid | out | the bank holds a set |
| busy | out | a measurement runs and needs the replicas, from the window after the `acquire` or `load` edge is caught until the set is loaded |
| short, slip, overflow_flag, calfail | out | set-only flags |

A position word (`preset_position`, `held_position`) is {period count, phase}, so P = 6·[7:3] + [2:0]. This needs no division, and a phase above 5 or a position below k + 2 presets an empty tap.

`half_clocks posclk strobe vbn vbp vdd vss` delays `posclk` by twelve `ring_inv` stages with an estimated 2 fF of wire on each node. From the `posclk` pin to `strobe`, loaded by a clkbuf_8, with vbn and vbp from sources at the bias's own operating point, a scratch deck measured 0.58 ns at tt_025C_1v80, 0.84 ns at ss_n40C_1v71 and 0.44 ns at ff_125C_1v89.

| Parameter | Default | Meaning |
|---|---|---|
| K_PICK | 14 | k, the pick offset |
| RESTART_LIMIT | 4 | restarts of one measurement before `calfail` |
| FAST_LIVE | 1 | 0 registers the live target always, one window slower to lock |

## Timing

Static timing of the netlist from the kit's Liberty, ideal clocks, 10 fF on each output, 5 ns between `posclk` edges (200 MHz). Run by `make core-logic-timing`.

| Path | tt_025C_1v80 | ss_n40C_1v76 | ss_n40C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| posclk to the decision flops (needs < 5 ns less setup) | 2.74 ns | 4.42 ns | 6.08 ns | 1.76 ns |
| posclk to the live target (combinational) | 2.29 ns | 3.93 ns | 5.56 ns | 1.38 ns |
| posclk to `d_repl` (combinational) | 1.17 ns | 1.80 ns | 2.46 ns | 0.78 ns |
| posclk to the bank inputs (must beat the strobe) | 0.46 ns | 0.75 ns | 0.89 ns | 0.33 ns |
| strobe clock to the bank outputs | 0.38 ns | 0.58 ns | 0.78 ns | 0.25 ns |

The kit has no Liberty at 1.71 V and -40 °C, so the slow corner lies between the two ss columns. The slip threshold that grows with the position (a position and two comparisons on the window's path) lengthened the decision path from 2.24 ns to 2.74 ns at tt and from 4.75 ns to 6.08 ns at ss 1.60 V, past the 5 ns window, so the slow corner misses at 200 MHz until that path is pipelined. These figures set what the ring half must give:

- The live target must settle before the ring's first n0 edge in the next window, that is within the gated time plus t_first after `posclk`. At 200 MHz and 55% duty at the slow corner this is about 2 ns, and the combinational path may miss it. A late target makes the D window's pick misfire, the exact check in the F window then restarts the measurement, and acquisition takes two windows more. `FAST_LIVE = 0` avoids the misfire at the cost of one window at every corner.
- `d_repl` has until the replica pick reaches REPL2's selector mux, which is later than the live target by the pick's own transitions.
- The decision path fits 5 ns at ss_n40C_1v76 and only just at ss_n40C_1v60, where less than 0.1 ns remains after setup.
- The strobe must come after the bank inputs settle: 0.58 ns against 0.41 ns at tt, 0.84 ns against 0.62 to 0.82 ns at the slow corner, 0.44 ns against 0.29 ns at the fast corner.

The ring half raises `posclk` ten of its delay stages after the close. The live target then settles about 2.2 ns after the close at tt, which is just inside the 2.25 ns gated time at 200 MHz and 55% duty, and later than it at the slow corner.

## Synthesis

`make core-logic` runs flow/core/synth.tcl (yosys with read_slang, ABC with buffering and sizing, no clock-gating, scan, tristate or delay cells) and flow/core/netlist.py, which writes build/core/half_logic.spice with the kit cells' own SPICE port order and VPWR, VPB on vdd and VGND, VNB on vss. `posclk`, `strobe` and `rst_n` each enter through one kit buffer (clkbuf_16, clkbuf_8, buf_8). The netlist holds 846 kit cells and 7,764 transistors. ngspice needs about 3.7 GB and 80 s to load it with the kit's models, so a transient of the whole core with both halves as transistors is long.

## Transistor simulation

A scratch deck ran the netlist, before the slip threshold grew with the position, with `half_clocks` through one acquisition at tt_025C_1v80 (`signoff sim` with a scratch configuration listing the 56 kit cells and `ring_inv`): 5 ns windows, a capture of P = 40 with `acquire`, a clean TDC word of three ones and F = 6, inputs through 50 Ω with 50 ps edges, 5 fF on each output, and vbn and vbp from sources at the bias's operating point. Every output matched the RTL window by window. The live target appeared in the window after the capture of `acquire`, `d_repl` = 3 in the next, and the bank loaded (period 4, tap 5, D = 3, F = 6, position word 52) on the fourth strobe, with `busy` high for the three windows between.

| Delay at tt_025C_1v80 | Transistors |
|---|---|
| `posclk` pin to `strobe` | 0.585 ns |
| `posclk` pin to the live tap | 0.776 ns |
| `posclk` pin to `d_repl` | 0.884 ns |
| `strobe` to `valid` and `f_main` | 0.345 ns |

The deck's measure of the live period failed, because the period bit it watched was already high from reset, so the period path is known from static timing only. The slow and fast corners were not simulated on transistors. The run took about 40 CPU-minutes and 4.2 GB.

## Verification

tb/core/half_logic_tb.sv closes around a behavioural ring half and replicas. The replica model derives the TDC word and the SAR decisions from the real geometry of the live pick it is given, so a code that reaches the bank in the wrong window shows as an edge error. `make core-logic-bench` runs it under Icarus (twice, with `FAST_LIVE` 1 and 0) and Verilator, and each run prints `failures = N`.

| Case | Checks |
|---|---|
| reset | no unknown output, registered outputs and the live tap zero |
| position rule | every window length 1 to 185 with every resolution of the transition in flight, idle and impossible tap states |
| targets | t = P − k for every position in range, short below k + 2 |
| acquisition | four windows from the capture of `acquire`, edge error under τ/8 over window lengths of 20 to 150 steps |
| period boundary (R5) | windows on both sides of A = 9 to 10 with random capture, refreshes, no flag, pick kept |
| one-window step (R8) | ±5.3 steps for one window, no slip, pick kept, and the same step during a refresh |
| repeated move | slip on the second window six steps from a held 60, not the first |
| ripple | a held 120 with P three steps either side for 40 windows gives no slip; a held 20 with P three steps away twice gives one |
| unfired pick | slip at once, forced and from a short window |
| TDC bubbles | the edge within 0.05 steps of each stage boundary, bubbles and flops caught at the edge, edge error under 0.18 steps |
| D hysteresis | one-code move in F kept, two-code move restarts, late live target in the D window recovers |
| short | set-only, set wins over clear, idle windows raise nothing |
| overflow | a pulse cleared before posclk, a stopped reference with no posclk, overflowing windows give no position and no other flag |
| preset | loads the bank, reads back, no slip when the window matches, targets over the whole range |
| replicas off outside `busy` | refreshes with the replicas on only while `busy` still load good codes |
| track | four-step drift over 400 cycles with refreshes every 16, no slip, bank never moves between `posclk` and the strobe |
| calfail | TDC off its line, a position that never holds |
| F window | F taken from the F window, not the next |
| reacquisition, idle start | frequency step gives a slip, reacquisition takes four windows, idle windows before the ring starts cost one window, also when the old live position is near the new one |
