# Core logic of a ring half

Each ring half has one `half_logic` block (rtl/core/half_logic.sv). It turns the ring's capture into a position, keeps the live and held positions with the edge-selecting rule, runs the D and F measurements with the replicas, and holds the bank that drives the main selector and mixer. The RTL is synthesized to kit standard cells for the transistor simulations of the core.

## Pipeline

Every input is caught at `posclk`, once a window, and the decisions on that window are registered at the next `posclk`, so the decision logic has a whole reference cycle. The exception is `sar_f`. REPL2 retimes its decisions well after `posclk`, so the shadow takes F straight from `sar_f` at the `posclk` that judges the F window, which is the one that ends the window after it. By then `sar_f` has held the F window's decisions for most of a cycle, and REPL2's next decisions come only after that `posclk`. Every output except `d_repl` leaves from a flop:

- the live target is registered, so it settles within a clock-to-output time of `posclk`. A new live position therefore runs in the second window after its own;
- `d_repl` in every window of a measurement is the TDC word of the window just captured, decoded from a copy of the capture that drives nothing else and selected by a copy of the state flop (set while the state is not IDLE), so that the next window's REPL2 already runs at the newest D. Outside a measurement it holds the D in use.

The bank is loaded from a shadow copy, registered at `posclk`, on the rising edge of `strobe`. The held targets, `d_main`, `f_main` and `valid` therefore change only while the ring is gated and the main SEL and MIX are idle. The logic is timed for a strobe that follows the close and leads `posclk` by at least 0.2 ns, so the bank takes the shadow written at the previous `posclk` and the held targets settle early in the gated time. The strobe of the current `half_clocks` (`posclk` delayed by twelve `ring_inv` stages) comes later than that. The RTL works with either order, because the slip check skips the two windows after every bank change, but with the late strobe the shadow-to-bank path is a race at the slow corner and the bank reaches the ring after its next window has opened (see Timing).

## Position and edge selection

The position follows the core note exactly. The taps give the phase c (state 110 is 1, 100 is 2, 101 is 3, 001 is 4, 011 is 5, 010 is 0). For c of 3 to 5 the period count is A − 1. For c of 0 to 2 it is B, which is A when the parities of A and B agree and A − 1 when they do not. P is 6 times the period count plus c. A capture that moved by one state moves P by one and no more, and the testbench checks this for every window length and every resolution of the transition in flight.

Positions are kept as (period count, phase), so the distance rule is a comparison of equal period counts and adjacent phases. Two rules use it:

- The live position is replaced only when P is two or more from it. An acquisition clears it, and a refresh takes the position of the window in which it starts.
- A held position that is far from P in two windows in a row is a slip. Far means at least 2 + Ph/16 steps, where Ph is the held position, because supply ripple and drift move a long window by a share of its length (20 mV of ripple moves P by about 1.5% at S = 1.4). The comparison takes a second cycle, so the slip flag rises one window later than the decision on the second far window. A held pick that did not fire (`fired` low) is a slip at once. Neither check runs in the two windows after the bank changes, because those windows may still have run the previous set.

A window whose taps are 000 or 111, whose counter overflowed, or whose ring never left the gated state (taps 010, A = 0, parity 0) gives no position. The last case is a window with `run` off, and it raises no flag.

The pick target of a position X is t = X − k with k = `K_PICK` = 14 (doc/costing.md), written as t = 6·qt + ct with ct in 1 to 6. A position below k + 2 is short and gets an empty tap.

The ring half takes each target already decoded, so that its picks keep only the compares against the running counter. The logic forms the target as a period and a one-hot tap (the period is qt, or qt + 1 for ct = 6) and registers it in the live and held target registers as two words:

| Word | Bits | Meaning |
|---|---|---|
| `*_period` | 4:0 | compare value v: qt for ct of 3 to 6, qt − 1 (mod 32) for ct of 1 and 2 |
| `*_tap` | 0 | sel0, node n0 (ct = 1 or 4) |
| | 1 | sel1, node n1 (ct = 2 or 5) |
| | 2 | sel2, node n2 (ct = 3 or 6) |
| | 3 | pol, a rising node (ct = 1, 3 or 5) |
| | 4 | ub, the falling-edge enable (ct = 1 or 2) |
| | 5 | pz, ct = 1 or 2 with qt = 0 |

An empty tap gives an all-zero tap word, and no tap edge is then selected. The words are formed before the target registers, so their timing at the outputs is that of the registers.

## Measurement

| State | Window judged | Action |
|---|---|---|
| MEASURE_D | live pick at the live target | D from the TDC word, `d_repl` follows at once |
| MEASURE_F | REPL2 at `d_repl` = D | F from `sar_f` at the judging `posclk`, the set (live position, D, F) goes to the shadow bank; a D read two or more from the one in use is a retry, and the next window is judged as F again |
| IDLE | none | a refresh edge on `load` starts MEASURE_D, when the bank is valid |

An edge on `preset` loads the bank from `preset_position`, `preset_d` and `preset_f` without a measurement and leaves the state IDLE. The words come from CTRL's registers and are read directly, so they must be written before the preset.

The replicas must run in every window of a measurement. CTRL can keep `repl_en` on while `busy` is high, or for at least three `clk_half` cycles after each `load`. An edge on `acquire` clears the held set and starts MEASURE_D. The window that saw the edge gives the first live position, the next still runs the old live target, then come the D and F windows. The set is in the shadow at the fifth `posclk` from the one that caught `acquire`. With the strobe before `posclk` it reaches the bank at the close of the window after, so `valid` rises about 4.4 reference cycles after that `posclk` at tt (3.1 with the late strobe of the model), provided the held pick fired in the F window (see Valid). `valid` from an earlier set stays up until the strobe of the third window, which CTRL allows for (CTRL, section Timing contract with the core).

A measurement restarts from MEASURE_D when the live position moves, when a window gives no position, or when the TDC runs off its line (all eight ones, which also sets `calfail`). A D read one away from the D in use is kept, so a few ps of reference jitter that moves D by one code between windows does not disturb the measurement. When the D read in the F window differs by two or more, the F window is not loaded, but its live pick ran the held live target and REPL2 in the next window already runs at its D, so that window is judged as F against it (a retry). The D that REPL2 uses in an F window is therefore always the one read in the window before, which ran the held live target, and never the reading of a window that still ran the previous target. `calfail` is also set when a measurement has restarted or retried four times (`RESTART_LIMIT`) without loading.

A retry rather than a restart saves one window. In a transistor run of the whole DLL at tt (logic as RTL), the H half's first window on its new live target read a TDC word of all zeros although its live pick fired (the word of the window before it, see Timing), and every later window read D = 3. The F window after it, run at D = 0, read 3, and the restart that followed cost two windows: `valid_h` rose 30.6 ns after the `posclk` that caught `acquire`, against 20.6 ns for L, whose first window read D = 2. The testbench repeats that sequence, and with the retry the acquisition takes seven windows instead of eight.

A window is near the live position when it is within one step of it. Rather than subtract to form the window's period count, the logic keeps, for each of the six phases, the count A that a near window of that phase would show (and that count plus one, for windows whose B is A − 1). These are registered with the live position, and the check is then an equality of the raw count, which keeps the decision path short.

D is the position of the first zero in the thermometer word. A bubble at the edge (a zero left just before a one) then makes D one low and never high. The mixer's steps above D take up all of a low D but about τ/8, while a high D would leave the edge a whole step late.

We take the refresh position from the window in which the refresh starts rather than from the live position held since acquisition. Otherwise a held position can only follow a slow drift once P has moved by two, which is exactly when the slip rule fires, and the half would drop lock on a drift of about one ring step. With the refresh position the held position follows the drift one step at a time. The testbench drifts a window by four steps over 400 cycles with a refresh every 16 and sees no slip.

## Valid

`valid` tells CTRL that the bank holds a set whose held pick fires. A set that is committed does not raise it by itself. `valid` rises only once a window has fired the set's own target (`fired` high), so a set whose target lies past the end of its window never reaches CTRL as valid.

While a half holds no set, from `acquire` to the commit, the held pick runs the live target. Every write of the live target register also writes the shadow's target, and the bank takes it at the next strobe. The F window comes at least two windows after the live target last moved, so its held pick has run the set's target with the strobe on either side of `posclk`. The commit therefore takes the flag from the F window's `fired`, and an acquisition whose held pick fires raises `valid` at the same strobe as before, with no cost in lock time. SEL and MIX still run the previous D and F while the held pick runs ahead of them. CTRL keeps bypass high throughout an acquisition, so these edges never reach the output.

After the commit the flag follows every window that the slip rule checks, so a held pick that stops firing drops `valid` together with raising `slip`. The cases that follow differ:

- A preset changes the target without a measurement, so its `valid` waits for the first checked window, the third after the bank load.
- A refresh keeps `valid` up. A refresh whose second window lies far from the held position (the slip threshold above) is not loaded at all. Its windows raise `slip`, and the held set, whose pick still fires, stays in the bank until CTRL acquires. The guard takes the far flag of that window from its flop rather than the compare itself, which kept the commit path inside the setup budget.
- A set whose held pick never fires is committed and keeps `valid` low. Its third window after the commit raises `slip`, and CTRL acquires again. A count that is read wrong in every window (the transistor ring caught 12 for 8 mid-carry) gives repeated acquisitions with bypass high and lock low, never a lock on a dead output (design-failure note on valid before the held pick fires).

## Flags

`short` (P below k + 2), `slip` and `calfail` are set-only latches that set at `posclk` and clear at the `posclk` after `clear` was caught, with set winning. The ring clears `overflow` with its counters, possibly before `posclk`, so a flop clocked by `overflow` itself toggles on every overflow. `overflow_flag` is high from that edge until a clear, with no `posclk` needed, so a reference that stops high or low still raises it. A window in which the toggle moved gives no position. `acquire`, `load` and `clear` each go through one flop at `posclk` before use, because the L half's `posclk` can meet a change from the `clk_half` domain. A late resolution then moves the action by one window and never splits it.

We checked whether the H half could take the three controls without the flop. Its `posclk` follows the falling edge of ck, so it comes at least 2.25 ns (45% of 5 ns) plus t_posclk after any `clk_half` edge, while CTRL's controls change 0.49 to 1.74 ns after that edge (Timing). The controls would then reach the start, refresh and clear logic with no flop, and that cone is deep. A synthesized and sized H variant timed with the controls arriving 2.35 ns plus CTRL's latest clock-to-output after the `posclk` before (t_posclk taken as 0.5 ns, 0.1 ns of `clk_half` skew) had a setup slack of −2.11 ns at ss_n40C_1v60 and −0.88 ns at ss_n40C_1v76, and +1.15 ns at ff_100C_1v95. Its worst path runs from `acquire` through nine gates (2.65 ns) into a live-target flop. Even with t_posclk at the model's ss fit (1.34 ns) the ss_n40C_1v60 path misses by about 1.3 ns, so both halves keep the flop. The flop also costs no window in the start-up acquisition, because CTRL raises `run` and `acquire` on the same edge: in the transistor loop run the H half's first `posclk` after `run` both caught `acquire` and captured the ring's first window, which is the window the measurement starts from. Only an acquisition or refresh while the ring already runs would gain a window.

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
| held_period[4:0], held_tap[5:0] | out | held pick target words (above), from the bank |
| live_period[4:0], live_tap[5:0] | out | live pick target words |
| d_main[2:0], f_main[2:0] | out | main SEL and MIX codes, from the bank |
| d_repl[2:0] | out | REPL2's SEL code |
| held_position[7:0] | out | held position, from the bank |
| valid | out | the bank holds a set whose held pick fired in its F window or in the latest window that the slip rule checked |
| busy | out | a measurement runs and needs the replicas, from the window after the `acquire` or `load` edge is caught until the set is loaded |
| short, slip, overflow_flag, calfail | out | set-only flags |

A position word (`preset_position`, `held_position`) is {period count, phase}, so P = 6·[7:3] + [2:0]. This needs no division, and a phase above 5 or a position below k + 2 presets an empty tap.

| Parameter | Default | Meaning |
|---|---|---|
| K_PICK | 14 | k, the pick offset |
| RESTART_LIMIT | 4 | restarts of one measurement before `calfail` |

The live target is always registered. The earlier FAST_LIVE option, which drove it straight from the capture, is gone, because that path took 2.3 ns at tt and 3.9 to 5.6 ns at the slow corner against a gated time of 2.25 ns.

## Timing

`make core-logic-sta` times the synthesized and sized netlists of `half_logic` and CTRL with OpenSTA at the slow (ss_n40C_1v60, ss_n40C_1v76) and fast (ff_100C_1v95) Liberty corners and prints `setup_slack_CORNER` and `hold_slack_CORNER` for each, with `ctrl_` before the corner for CTRL. It fails on a negative slack or on a log that it cannot read, and `make test` runs it. The constraints are in flow/core/constraints.tcl and flow/core/ctrl_constraints.tcl:

- `posclk` at 5 ns (200 MHz), the strobe 0.2 ns before `posclk`, a 5% derate both ways, ideal clocks, 10 fF on each output;
- the ring's captures valid at `posclk`, changing no sooner than 0.1 ns after it (hold);
- `sar_f` arriving up to 3.5 ns after `posclk` and taken at the next one (REPL2's last decision came 2.2 ns after `posclk` at tt in the transistor loop run);
- `d_repl` settled 1.83 ns after `posclk` (1.95 ns at tt, 1.97 ns at ff). This is the gated time at 200 MHz and 55% less t_posclk, plus t_first, one ring step and t_pick, from the model's fits at ss_n40C_1v71: the earliest that the next window's live pick can reach REPL2's selector;
- CTRL on `clk_half` at 10 ns, the register port driven on the falling edge, the core's status taken as arriving with the edge.

The kit has no Liberty at 1.71 V and -40 °C, so the loop's slow corner lies between the two ss columns. `make core-logic-sta` on this revision:

| Slack (ns) | ss_n40C_1v60 | ss_n40C_1v76 | ff_100C_1v95 |
|---|---|---|---|
| half_logic setup | 0.153 | 0.590 | 1.301 |
| half_logic hold | 0.190 | 0.184 | 0.128 |
| CTRL setup | 0.594 | 1.828 | 3.788 |
| CTRL hold | 0.090 | 0.084 | 0.029 |

The worst half_logic setup path at ss_n40C_1v60 now ends at `d_repl`, which settles 1.68 ns after `posclk` there, against its 1.83 ns. The revision before the fired check had 0.066 ns on a path between two registers, and the sizing step still cannot reach its 0.4 ns margin. A refresh guard taken straight from the far compare gave −0.153 ns there, which is why it uses the registered flag. `make core-logic-timing` prints the same logs with tt as well. Latest clock-to-output times from those runs:

| Path (ns) | tt_025C_1v80 | ss_n40C_1v76 | ss_n40C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| `posclk` to the live target | 0.41 | 0.63 | 0.85 | 0.28 |
| `posclk` to `d_repl` | 0.79 | 1.24 | 1.68 | 0.53 |
| `posclk` to the flags and `busy` | 0.84 | 1.31 | 1.76 | 0.56 |
| strobe to the bank outputs | 0.39 | 0.61 | 0.82 | 0.27 |
| `clk_half` to CTRL's core controls | 0.64 | 1.01 | 1.38 | 0.44 |
| `clk_half` to bypass and lock_flag | 0.84 | 1.32 | 1.78 | 0.55 |

These times differ from flow/core/cosim_delay.txt, which this revision leaves as it was, because the loop deck's delays are held equal to it. bypass and lock_flag now leave CTRL up to 0.09 ns later (ss), and the flags group up to 0.03 ns later (ff).

The transistor run of the whole DLL at tt with the logic as RTL (the loop deck under d_cosim, first 100 ns) shows two inputs that settle at or after `posclk`:

| Input | L half | H half |
|---|---|---|
| `tdc_q`, last change against `posclk` | 73 to 90 ps before | 0 to 48 ps after |
| `sar_f`, first and last decision against `posclk` | 0.27 and 2.1 ns after | 0.37 and 2.2 ns after |

In the H half `posclk` therefore took the previous window's TDC word at each change of D (the first window on a new live target read the all-zero word of the window before it, and the first window without a live pick still read D = 3). In both halves `posclk` took the previous window's F, because REPL2's retimed decisions come 2.3 to 3.3 ns after the close. Both halves loaded F = 7, the F of the D window, in which REPL2 still ran at D = 0, instead of the F window's own (2 in the L half). The logic now takes F at the following `posclk`, when `sar_f` in that run held 2 in the L half and 1 in the H half, with the next decisions 2.1 ns (L) and 1.4 ns (H) after it. The earliest decision after a `posclk` came 0.27 ns after it at tt, which is the hold margin of that capture. The TDC word is still caught at its own window's `posclk`, so the H half's TDC reading stays a timing fault, and the logic's flops need setup time as well, so even the L half's TDC margin is short.

`make core-logic-cosim-delay` writes flow/core/cosim_delay.txt, a generated table of the latest and earliest clock-to-output time of each output group, for the loop's d_cosim delay. Its rows map the loop's corners to the nearest Liberty: tt_025C_1v80 to tt_025C_1v80, ss_n40C_1v71 to ss_n40C_1v60 (the slower of the two ss files, so its delays are upper bounds) and ff_125C_1v89 to ff_100C_1v95.

`half_clocks posclk strobe vbn vbp vdd vss` (spice/half_clocks.sp) delays `posclk` by twelve `ring_inv` stages with an estimated 2 fF of wire on each node. From the `posclk` pin to `strobe`, loaded by a clkbuf_8, with vbn and vbp from sources at the bias's own operating point, a scratch deck measured 0.58 ns at tt_025C_1v80, 0.84 ns at ss_n40C_1v71 and 0.44 ns at ff_125C_1v89.

What the ring half must give, at 200 MHz with the short gated time of 2.25 ns (55% duty for H, 45% for L) less REFBUF's skew:

- The held and live targets must settle about 0.75 ns (tt) before the window opens (Ring half and bias, section Open items). With a strobe 0.2 to 0.5 ns after the close, the bank settles 0.6 to 0.9 ns after the close at tt and 1.0 to 1.3 ns after it at the slow corner. That meets tt and is close at ss. The current `half_clocks` strobe comes about 1.5 ns (tt) and 2.25 ns (ss, model fit) after the close, past the deadline at every corner.
- The live target leaves a `posclk` flop. `posclk` comes 0.94 ns (tt) and 1.34 ns (ss) after the close in the model's fits, so the live target settles 1.36 ns after the close at tt, 0.14 ns inside the deadline, and 2.0 to 2.2 ns after it at ss, which misses. The logic cannot mend this, because the count is not ready before `posclk`. `posclk` must come earlier at the slow corner.
- `d_repl` meets its 1.83 ns from `posclk` at both ss Liberty corners.

## Synthesis

`make core-logic` runs flow/core/synth.tcl (yosys with read_slang, ABC with buffering and sizing, no clock-gating, scan, tristate or delay cells), then flow/core/size.tcl, which sizes the gates with OpenROAD's repair_design and repair_timing against the constraints above at ss_n40C_1v60 (asking for a 0.4 ns setup margin, which it cannot fully reach). flow/core/json.tcl reads the sized netlist back into yosys, and flow/core/netlist.py writes build/core/half_logic.spice with the kit cells' own SPICE port order, the RTL's port order, and VPWR, VPB on vdd and VGND, VNB on vss. `posclk`, `strobe` and `rst_n` each enter through one kit buffer (clkbuf_16, clkbuf_8, buf_8). The netlist holds 1,121 kit cells and 10,607 transistors. ABC's `buffer -p` can stop on a mapped node that has no fanout ("node has no fanout", then "ABC script did not complete successfully"); it did so once when the commit and retry terms were written out separately, and writing them from one shared term avoided it. CTRL goes through the same two steps (flow/core/synth.tcl with its own top, then ctrl_size.tcl) to build/core/estrel_ctrl.v, for its timing only. Its synchronized reset drives every flop and needed 31 buffers. ngspice needed about 3.7 GB and 80 s to load the earlier, smaller netlist with the kit's models, so a transient of the whole core with both halves as transistors is long.

## Transistor simulation

A scratch deck ran the netlist of an earlier revision (combinational live target, strobe after `posclk`, before the slip threshold grew with the position), with `half_clocks` through one acquisition at tt_025C_1v80 (`signoff sim` with a scratch configuration listing the 56 kit cells and `ring_inv`): 5 ns windows, a capture of P = 40 with `acquire`, a clean TDC word of three ones and F = 6, inputs through 50 Ω with 50 ps edges, 5 fF on each output, and vbn and vbp from sources at the bias's operating point. Every output matched the RTL window by window. The live target appeared in the window after the capture of `acquire`, `d_repl` = 3 in the next, and the bank loaded (period 4, tap 5, D = 3, F = 6, position word 52) on the fourth strobe, with `busy` high for the three windows between.

| Delay at tt_025C_1v80 | Transistors |
|---|---|
| `posclk` pin to `strobe` | 0.585 ns |
| `posclk` pin to the live tap | 0.776 ns |
| `posclk` pin to `d_repl` | 0.884 ns |
| `strobe` to `valid` and `f_main` | 0.345 ns |

The deck's measure of the live period failed, because the period bit it watched was already high from reset, so the period path is known from static timing only. The slow and fast corners were not simulated on transistors. The run took about 40 CPU-minutes and 4.2 GB. The current netlist has not been run on transistors.

## Verification

tb/core/half_logic_tb.sv closes around a behavioural ring half and replicas. The replica model derives the TDC word and the SAR decisions from the real geometry of the live pick it is given, so a code that reaches the bank in the wrong window shows as an edge error. Each window raises the strobe 0.3 ns after the close and `posclk` 0.7 ns later, the order that the logic is timed for, and changes `sar_f` 0.3 ns after `posclk`. `make core-logic-early-sar-test` applies a planted copy of the earlier F rule (F from the flop that caught `sar_f` at the F window's own `posclk`) and requires the bench to fail; it gave 83 failures. It first runs `make core-logic-valid-commit-test`, which plants `valid` on the commit (tests/faults/core_valid_on_commit.patch) and requires both the never-fired case here and the model bench's case of a count read high to fail; on this revision they gave 4 failures in this bench and 3 in the model's case, where lock rose, bypass fell and ckdll left the reference on the dead set. `make core-logic-bench` runs it under Icarus and Verilator, and each run prints `failures = N`. A monitor after every `posclk` also checks that the copy of the measuring state behind `d_repl` follows the state.

| Case | Checks |
|---|---|
| reset | no unknown output, registered outputs and the live tap zero |
| position rule | every window length 1 to 185 with every resolution of the transition in flight, idle and impossible tap states |
| targets | t = P − k for every position in range, from the internal target and from the live words, short below k + 2; every window checks that both target words decode as the pick reads them |
| acquisition | six windows from the capture of `acquire` to `valid`, edge error under τ/8 over window lengths of 20 to 150 steps |
| period boundary (R5) | windows on both sides of A = 9 to 10 with random capture, refreshes, no flag, pick kept |
| one-window step (R8) | ±5.3 steps for one window, no slip, pick kept, and the same step during a refresh |
| repeated move | slip two `posclk` after the second window six steps from a held 60, none after one such window |
| ripple | a held 120 with P three steps either side for 40 windows gives no slip; a held 20 with P three steps away twice gives one |
| unfired pick | slip at once, forced and from a short window |
| never fired | counter A read 4 high in every window: the set is loaded, its target lies past the window's end, `valid` stays low for 12 windows and `slip` rises, then a clean acquisition in six windows; a set whose F window did not fire raises `valid` with the fourth window after the pick fires again; a refresh on windows read 4 high loads nothing, raises `slip` and keeps `valid` |
| TDC bubbles | the edge within 0.05 steps of each stage boundary, bubbles and flops caught at the edge, edge error under 0.18 steps |
| D hysteresis | one-code move in F kept, a two-code move in F is a retry at the new D (and the move back a second one) with no calfail, a live pick that misfires in the D window recovers |
| D jitter | D one code low in every other window, from either phase, at 30 to 120 steps: acquisition in six windows with no restart, then refreshes with no flag |
| short | set-only, set wins over clear, idle windows raise nothing |
| overflow | a pulse cleared before posclk, a stopped reference with no posclk, overflowing windows give no position and no other flag |
| preset | loads the bank, reads back, `valid` low until the third window after the load, no slip when the window matches, targets over the whole range |
| replicas off outside `busy` | refreshes with the replicas on only while `busy` still load good codes |
| track | four-step drift over 400 cycles with refreshes every 16, no slip, bank never moves on `posclk` |
| calfail | TDC off its line, a position that never holds |
| F window | F taken from the F window, not the next, with `sar_f` presented 0.3 ns after `posclk` in every window as REPL2 does on transistors |
| reacquisition, idle start | frequency step gives a slip, reacquisition takes six windows, idle windows before the ring starts cost one window, also when the old live position is near the new one |
| first readings | a stale window reading all zeros, then D = 3: six windows, no restart; the first window on the new target reading all zeros although its pick fired, then D = 3: seven windows, one retry, never back to MEASURE_D |
