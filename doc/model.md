# Real-number model

The model closes the DLL around its real logic. Every analog block is a SystemVerilog module that turns edges into edges with real-valued delays, and the per-half core logic (`rtl/core/half_logic.sv`) and CTRL (`rtl/estrel_ctrl.sv`) are the RTL that is synthesized. A run of about 1 µs of reference takes well under a second, so we use the model for cold start, relock and long sequences that the transistor loop cannot afford.

Delays are in ps (`timescale 1ps/1fs`). Each block reads its parameters from the package `estrel_model_pkg`, whose defaults are the tt column of Estrel architecture (section Budgets). Any parameter can be overridden at run time by a plusarg (`+s_ps=86`), so one build serves every corner and the fitted values need no recompile.

## Blocks

| File | Block | Behaviour |
|---|---|---|
| `refbuf_model.sv` | REFBUF | ck = ckref delayed by t_in (t_in + t_in_skew falling), clk_half toggles on ck rising after t_div, gate_h and gate_l follow ck after t_gate, with `run` retimed by a latch that is open while that half is gated |
| `ring_half_model.sv` | ring half | restarts from its gated state at every window: transition j comes t_first + (j − 1)·s after the gate falls, so a window of length W holds m = floor((W − t_first)/s) + 1 transitions |
| `half_clocks_model.sv` | strobe | posclk delayed by t_strobe |
| `sel_model.sv` | SEL | in delayed by sel_tap[D] (sel_min + D·sel_step unless fitted per code) |
| `mix_model.sv` | MIX | in delayed by mix_code[F] (mix_min + F·mix_step unless fitted per code) |
| `comb_model.sv` | COMB | set by the L path's rising edge, cleared by the H path's, after t_comb |
| `drv_model.sv` | DRV | select taken from `bypass` t_select after ck falls, then ck or COMB to ckdll after t_drv |
| `repl1_model.sv` | REPL1 and TDC | gap g = close − (pick + chain) with chain = sel_tap[0] + mix_code[0] + t_comb + t_drv + t_in (+ t_in_skew in the H half) + repl_offset; bit i of q is g ≥ (i + 1)·tdc_step |
| `repl2_model.sv` | REPL2 and SAR | residual r = close − (pick + chain at D) + sar_round·u, then three decisions against 4u, 2u and u (u = tdu_step) |
| `estrel_core_model.sv` | core | both halves, the main paths, COMB, DRV, the `ref_fault` latch, the preset words into the core logic and the held words back to CTRL |
| `estrel_model.sv` | top | core and CTRL, `lock` = CTRL's flag gated by `ref_fault` |

The ring half follows Core nets and timing (section Ring half) exactly in its numbering. At the close it presents taps (n0, n1, n2 in bits 0 to 2), B's parity, A and `fired` after t_capture, then raises posclk after t_posclk. A counts transitions 6q + 1 and B counts 6q + 4. The overflow rises on transition 193 (A would pass 31) whether or not the window closes, so a stopped reference raises it without a clock. A pick fires on transition t of the target, and its output rises t_pick later unless the close has already reset it. `fired` is pick_held as seen at the close.

Two effects that a free-running ring would hide are kept:
- every window starts from the gated state, so the count and the first edge are set by the restart, not by the previous window;
- a capture flop whose tap edge falls within t_meta of the close keeps the state before it at random, and a TDC flop within t_meta/2 of its threshold resolves at random, which makes the bubble codes. The random source is one seeded linear congruential generator, so Icarus and Verilator give the same sequence.

The L half's status changes just after ck rises, next to the clk_half edge, so the core retimes it to ck falling as CTRL expects. A disabled replica (`repl_en` low) sees no edge and returns zeros. The replica's copy of REFBUF is taken to pass an edge of the same direction as its half's close, so the H replica carries the falling skew and the loop cancels REFBUF's duty distortion; repl_offset holds whatever a real replica leaves over.

Each block also checks the timing that the digital picture takes for granted. SEL and MIX fail an assertion when their code changes while an edge is inside them, and the ring fails one when a pick target changes while its window is open (a late strobe or posclk).

## Parameters

Defaults are that tt budget (s = 75 ps, t_first = 1.2·s, d + t_in = 0.65 ns, k = 11, τ = s). Plusargs take the name shown with `_ps` appended. A per-half value takes `_h_ps` or `_l_ps` after the name, and a per-code delay is `+sel_h_3_ps=...` or `+mix_l_5_ps=...`.

| Name | Default | Meaning |
|---|---|---|
| t_in | 150 | ckref pin to ck |
| t_in_skew | 0 | extra delay of ck falling |
| t_gate | 30 | ck to the ring gates |
| t_div | 60 | ck to clk_half |
| s | 75 | ring step, per half |
| t_first | 90 | gate falling to transition 1, per half |
| supply_sensitivity | 1.8 | S of every starved stage (ring, SEL, TDC, strobe line) |
| t_pick | 120 | tap edge to pick output |
| t_pick_reset | 50 | close to pick reset |
| t_capture, t_posclk | 150, 350 | close to captured outputs, close to posclk |
| t_meta | 8 | capture window of a flop |
| t_strobe | 600 | posclk to strobe |
| sel_min, sel_step | 90, 75 | SEL at D = 0 and its step, per half |
| mix_min, mix_step | 90, sel_step/8 | MIX at F = 0 and its step, per half |
| t_comb, t_drv | 80, 120 | COMB and DRV with its 50 fF |
| t_select | 250 | ck falling to DRV's select (its flop) |
| repl_offset | 0 | replica path minus main path, per half |
| tdc_step, tdu_step | sel_step, mix_step | TDC stage and TDU unit, per half |
| bbpd_offset | 0 | bang-bang detector offset, per half |
| sar_round | 0.5 | share of a mixer step added ahead of the SAR, so F rounds |
| t_tdc, t_sar | 150, 250 | close to tdc_q, close to sar_f |

With these values d = t_pick + sel_min + mix_min + t_comb + t_drv = 500 ps.

## Testbench

`tb/model/model_tb.sv` drives ckref from an ideal source with the given period and duty, releases reset, and writes CTRL (en = 1, mode = track) through the register port. It records every edge of ckref and ckdll and forms its figures as Waveform measurements (section Figures) defines them for the transistor benches, so the model and the transistors are compared on the same definitions. An output edge is aligned when the nearest output edge of the same direction lies within 40 ps of its reference edge. The sequence is:

1. Lock from enable at 200 MHz, then 40 cycles in track. The assertions: lock within 8 cycles, every edge of either pin from the lock flag on aligned, no lock drop, a phase error of at most 40 ps, and STATUS.lock_cycles equal to the measured count.
2. 200 to 100 MHz, then 100 to 200 MHz, 30 cycles each. The assertion: relock within 10 cycles after the step up, and every edge aligned after relock.
3. A 400 ps phase step at 200 MHz, late and then early, 20 cycles each, with every edge aligned after relock.
4. A period that puts the H window on a period boundary (its count moving from q to q + 1 periods) with 5 ps of jitter on every edge, so that the count alternates. The assertion: lock never drops (design review case R5).
5. With `+sweep_steps=N`, steps from 200 MHz down to 100 MHz in N steps, each relocked.
6. Back at 200 MHz, CTRL is set to bypass, CODE_H and CODE_L are written with the words read back after step 1, and CTRL is written with en, mode hold and preset. It is the kind of start from preset codes that the transistor loop uses. Then a late phase step in hold.
7. Track again, then the reference stopped high for 1 µs. The assertions: `ref_fault` rises and the `lock` pin falls while the reference is stopped (design review R6), and the DLL locks again once it returns.
8. CTRL written back to bypass. The assertions: `lock` low and ckdll still toggling.

Throughout, SEL and MIX assert that their code never changes while an edge is inside them, and ckdll must have no runt pulse. With `+ripple_mv=20 +ripple_mhz=1` only step 1 runs, the starved stages follow the ripple through S, and the bench prints the spread of the output edges (`dj_pp_ps`) in place of the alignment checks.

| Figure | Meaning |
|---|---|
| lock_cycles | reference cycles from the enabling clk_half edge to `lock`, rounded up less 1% |
| phase_error_ps | larger magnitude of the mean rising and mean falling offsets over the last 8 cycles |
| relock_cycles | 100 to 200 MHz step, from the disturbed edge to the first of 4 aligned edges in a row |
| relock_down_cycles | the same for 200 to 100 MHz |
| step_relock_cycles, settled_delay_ps | late phase step: relock, and the mean delay from each reference edge to the opposite output edge that it launches over the last 4 cycles |
| early_step_relock_cycles, early_settled_delay_ps | the same for the early step |
| boundary_relock_cycles | relock after the step onto the period boundary |
| preset_relock_cycles | from the CTRL write that presets the codes in hold to the first of 4 aligned edges |
| hold_step_relock_cycles, hold_settled_delay_ps | late phase step in hold after the preset |
| stop_lock_cycles | reference cycles from the return of a stopped reference to `lock` |
| sweep_relock_cycles, sweep_phase_error_ps | worst over the sweep |
| runt_pulses | output phases shorter than 40% of the reference's shorter phase |
| failures | assertions that failed, the blocks' own included |

The edge analysis is checked by `+selftest` on edge lists with known answers before every run: a 123 ps late rising edge against a 30 ps early falling one in both orders, a 45 ps early edge, the settled delay taken from the opposite output edge (2487.5 ps), edges 39 ps and 41 ps off, relock after five and after six late edges (3 cycles both, the second on the 1% margin), no relock at all, and an output with no edges, which must give no figure. `tb/model/test_model_fit.py` (pytest) checks the fit arithmetic on made-up deck outputs, the sign of the skew and of the supply sensitivity, and that a missing figure, a negative delay or a missing include fails.

Plusargs of the bench: `duty`, `jitter_ps`, `step_ps` (phase step, 400), `start_mhz` (200), `run_cycles` (40), `sweep_steps`, `ripple_mv`, `ripple_mhz`, `vdd`, `seed` and `verbose`, which lists every unaligned edge.

## Running

    tb/model/run.sh [--sim both|icarus|verilator] [--out DIR] [--k N] [+name=value ...]

`--k` sets K_PICK of the core logic (11 by default). The script builds with `iverilog -g2012` and `verilator --binary --timing`, runs the bench's self-test (`+selftest`) and then the sequence in both with the given plusargs, and prints the figures as `name = value` lines. It exits non-zero when a build or run fails, when any assertion fails, or when the two simulators disagree on any figure. The runs are deterministic, so a disagreement points to a race in the model or the RTL. Logs stay in `build/model/`. The Verilator build takes about 40 s and each run under a second.

## Fitting at a corner

`bench/model_fit.py` measures the blocks at the corner and runs the model with the fitted values. Under signoff it is the `model` bench (`python3 bench/model_fit.py model`), reading `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_VDD` and working in `$SIGNOFF_DIR`. Outside signoff it takes `--header`, `--netlist`, `--vdd` and `--dir`. `fit` in place of `model` stops after the fit, and `--k N` passes K_PICK to the model (11 by default). Three decks run, each a single transient with trap integration on one thread:

| Deck | Circuit | Fitted |
|---|---|---|
| fine | REFBUF at 200 MHz through 50 Ω with 50 ps edges, ck loads, one ring_inv on each gate; picks from kit inverters into each half's SEL and MIX (H, L, H), COMB, DRV into 50 fF; the L half at codes (0, 0), the H half at (7, 7) | t_in, t_in_skew, t_div, t_gate, sel_min, sel_step, mix_min, mix_step, t_comb, t_drv |
| ring | one ring half with BIAS, its gate from kit inverters, 3.5 ns windows 2.25 ns apart, held target t = 20 (period 3, tap 2), live target t = 23, the strobe line on posclk; the second window is measured | s (from n0 rises 1 to 5), t_first, t_pick (transition 20 to pick_held), t_pick_reset, t_posclk, t_strobe |
| supply | the bare ring with its node loads, free running at vdd and 2% above | supply_sensitivity |

t_capture is taken as half of t_posclk. tdc_step and tdu_step follow sel_step and mix_step, because the TDC and TDU lines are the same cells, and repl_offset and bbpd_offset stay at zero until the replica bench gives them. The script prints each fitted value as `fit_NAME = value` and then the model's figures. It fails, with the deck and its log named, when a deck errs or a measure is missing, and it never prints a figure it did not measure.

At tt the three decks take about 4 CPU-minutes, most of it the ring half's 16 ns, and the model about one more (the Verilator build). That is over the 3 minutes that Estrel architecture (section Verification) gives the bench, and the ring deck is the place to save.

The command bench receives only the cells named in its `cell` list, kit standard cells included, so that list must hold every xschem leaf and every sky130_fd_sc_hd cell that REFBUF, SEL, MIX, COMB, DRV, BIAS, the ring half and the strobe line use.

## Results

Run at the default (tt budget) parameters unless a row names a fit. CTRL "mended" is a scratch copy of `rtl/estrel_ctrl.sv` with the two changes given under the faults below, kept outside the project.

| Case | Result |
|---|---|
| default, committed CTRL | fails: the first falling edge after `lock` is the reference's, 270 ps late, and the first track refresh commits D = 0 and F = 0, which puts every later edge 155 ps early; the preset run inherits the wrong codes |
| default, CTRL mended | passes under both simulators: lock_cycles = 8, phase_error_ps = 4.38, relock_cycles = 8, relock_down_cycles = 8, step_relock_cycles = 1, settled_delay_ps = 2504.38, early_step_relock_cycles = 1, boundary_relock_cycles = 11, preset_relock_cycles = 5, hold_step_relock_cycles = 1, hold_settled_delay_ps = 2504.38, stop_lock_cycles = 14 |
| same, `+duty=0.45 +sweep_steps=10 +jitter_ps=3` | passes: phase_error_ps = 6.84, relock_cycles = 8, sweep_relock_cycles = 10, sweep_phase_error_ps = 7.58 |
| same, `+step_ps` 300, 350, 400, 450 and 500 | passes: step_relock_cycles = 1 and early_step_relock_cycles = 1 at every step |
| same, `+ripple_mv=20 +start_mhz=100 +duty=0.55 +run_cycles=120` | dj_pp_ps = 94.65 (starved stages only, S = 1.8), lock_cycles = 10 because the ripple moves the count during acquisition |
| first tt fit (early fine path, below), CTRL mended, k = 11 | fails: edges about 300 ps late (phase_error_ps = 294.91), because d + t_in + t_gate was 1.09 ns against k·s = 760 ps; k = 16 and 17 passed |
| later tt fit, CTRL mended, k = 11 | passes under both simulators: lock_cycles = 8, phase_error_ps = 3.41, relock_cycles = 8, step_relock_cycles = 1, settled_delay_ps = 2497.15, preset_relock_cycles = 5, stop_lock_cycles = 14 |
| later tt fit, CTRL mended, k = 11, 12, 13 at 50% and 45% | passes: phase_error_ps from 1.03 to 5.90, relock_cycles = 8, step_relock_cycles = 1 |
| ss fit, CTRL mended, k = 11, 12 and 13 at 50% and 45% | passes: phase_error_ps from 3.50 to 9.66, relock_cycles = 8, step_relock_cycles = 1 |
| ss fit, CTRL mended, k = 11, 12 and 13 at 55% | fails: the H half's strobe (posclk 1.34 ns and the strobe line 0.91 ns after the close) lands after its next window has opened, 2.23 ns after the close, and the held target changes inside the window |
| ss fit, CTRL mended, k = 16 | fails at 45%: 17 positions against k + 2 = 18, so `short` holds lock off; at 50% the early phase step leaves edges off |
| ff fit, CTRL mended, k = 11 | fails: d + t_in + t_gate is 0.77 ns against 11·s = 0.70 ns, so edges land up to 60 ps late (phase_error_ps = 25.31 at 50%) |
| ff fit, CTRL mended, k = 12 and 13 at 50%, 45% and 55% | passes: phase_error_ps from 0.22 to 4.17, relock_cycles = 8, step_relock_cycles = 1 |

The fits, by `bench/model_fit.py fit` on the schematics as they stood at the time of each run. The blocks are still being drawn, so these values show the method and the trend rather than the corners:

| Value (ps) | first tt | later tt | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|---|
| s, t_first | 69.1, 118.3 | 85.3, 130.0 | 127.7, 207.0 | 63.9, 88.0 |
| t_in, t_in_skew, t_gate, t_div | 102.1, 32.2, 48.5, 235.1 | 105.3, 11.2, 47.4, 233.8 | 126.4, 17.9, 56.9, 295.8 | 93.9, 11.1, 43.8, 180.8 |
| sel_min, sel_step | 96.3, 75.0 | 80.2, 86.9 | 131.3, 132.8 | 60.3, 65.8 |
| mix_min, mix_step | 100.9, 10.6 | 112.8, 12.3 | 173.8, 19.6 | 68.6, 8.8 |
| t_comb, t_drv | 87.0, 246.3 | 52.3, 127.5 | 73.5, 161.9 | 41.0, 110.6 |
| t_pick, t_pick_reset | 406.7, 402.0 | 416.2, 417.8 | 587.0, 598.8 | 346.0, 347.6 |
| t_posclk, t_strobe | 1121.0, 614.6 | 940.8, 605.2 | 1339.8, 905.8 | 782.1, 459.3 |
| supply_sensitivity | 1.56 | 1.62 | 1.87 | 1.41 |

With the later fits, d + t_in + t_gate is 0.94 ns at tt (11.0 steps), 1.31 ns at ss (10.3 steps) and 0.77 ns at ff (12.0 steps), so k = 12 closes at all three at 45% and 50%. At ss the strobe comes 2.25 ns after the close, later than the next window at 55%, and S = 1.87 is above the 1.8 that the ripple budget takes.

t_pick is timed from transition 20 to pick_held. It is close to one ring period at tt (6·s = 512 ps in the later fit), so a pick that fired one period late would read much the same, and the figure should be checked against the ring bench's own pick delay and pick errors.

## Known faults found by the model

- CTRL raises `lock` and releases `bypass` on the same clk_half edge. DRV takes the new select only on the next ck falling edge, so the falling output edge of that cycle still comes from the reference through DRV, 270 ps late, after `lock` has risen. Raising `lock` one clk_half edge after `bypass` falls mends it and costs two cycles (lock_cycles = 8, at the limit).
- In track mode CTRL enables the replicas for the cycles that end with the `load` pulse, but the core logic measures D and F in the windows after it, with the replicas off. The refresh then commits D = 0 and F = 0 (or restarts until calfail when the TDC word is stale). Keeping `repl_en` high from `load` for the following REPL_LEAD cycles mends it.
- After a small frequency step (200 to 195 MHz) the position moves by less than two steps, so there is no slip and the edges stay off until the next track refresh: up to 16·(1 + TRACK) cycles. This is the open-loop design working as planned, and the sweep shows it.
- k is set by the ratio (d + t_in + t_gate)/s, which the fits move a lot: 15.7 steps at tt with the first fine path (every edge about 300 ps late at k = 11, closed at k = 16 or 17), then 11.0 at tt, 10.3 at ss and 12.0 at ff. The ring step slows 1.5 times from tt to ss and d only 1.4 times, so the ratio is largest at ff and a k that suits ff must still leave k + 2 positions at ss (k = 16 fails there at 45%). With the later fits k = 11 leaves ff up to 60 ps late and k = 12 closes at every corner. The model bench at each corner shows where k stands, and k must be checked again whenever the pick or the fine path changes.
- At ss_n40C_1v71 the ring half's posclk (1.34 ns after the close) and the strobe line (0.91 ns more) put the bank load 2.25 ns after the close. At 200 MHz and 55% the H half's gated time is 2.25 ns less the REFBUF skew, so the held target moves inside the next window. posclk must come earlier, or the strobe line be shorter, at the slow corner.
- lock_cycles here is the time from the enabling clk_half edge to `lock` in reference periods. Waveform measurements (section Cycles) counts the cycle that holds the rise of `lock`, with cycles bounded by ckref rising edges after the enabling edge. The enabling edge and `lock` both follow a ckref rising edge by REFBUF, the divider and CTRL, so that count is one higher for the same run: 8 here is 9 there.
