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
| `comb_model.sv` | COMB | set by the L path's rising edge after t_comb_set, cleared by the H path's after t_comb_clear |
| `drv_model.sv` | DRV | select taken from `bypass` t_select after ck falls, then ck or COMB to ckdll after t_drv_rise or t_drv_fall |
| `repl1_model.sv` | REPL1 and TDC | gap g = close − (pick + chain) with chain = sel_tap[0] + mix_code[0] + COMB and DRV of the half's direction + t_in (+ t_in_skew in the H half) + repl1_offset; bit i of q is g ≥ tdc_threshold[i] |
| `repl2_model.sv` | REPL2 and SAR | residual r = close − (pick + chain at D, with repl2_offset), then three decisions, each against the threshold of the code it would reach (sar_threshold[k]), so F truncates |
| `estrel_core_model.sv` | core | both halves, the main paths, COMB, DRV, the `ref_fault` latch, the preset words into the core logic and the held words back to CTRL |
| `estrel_model.sv` | top | core and CTRL, `lock` = CTRL's flag gated by `ref_fault` |

The ring half follows Core nets and timing (section Ring half) exactly in its numbering. At the close it presents taps (n0, n1, n2 in bits 0 to 2), B's parity, A and `fired` after t_capture, then raises posclk after t_posclk. A counts transitions 6q + 1 and B counts 6q + 4. The overflow rises on transition 193 (A would pass 31) whether or not the window closes, so a stopped reference raises it without a clock. It is cleared after each posclk. It comes up clear, which is where the transistor ring stood a nanosecond after power-up: its kit flop came up set and the ring's close sequence, which pulses once as the supply rises, cleared it. With `+ring_overflow_up` it stays set until the ring's first close, the worst case for a product whose close sequence does not pulse at power-up. A pick fires on transition t of the target, and its output rises t_pick later unless the close has already reset it. The picks are reset t_pick_reset after the close, timed apart from the capture, so either can come first. `fired` is pick_held as seen at the close. The testbench can add a count error to A in either half (`count_error` in the package), which stands for a counter caught mid-carry as the transistor ring once was (12 for 8).

Two effects that a free-running ring would hide are kept:
- every window starts from the gated state, so the count and the first edge are set by the restart, not by the previous window;
- a capture flop whose tap edge falls within t_meta of the close keeps the state before it at random, and a TDC flop within t_meta/2 of its threshold resolves at random, which makes the bubble codes. The random source is one seeded linear congruential generator, so Icarus and Verilator give the same sequence.

The L half's status changes just after ck rises, next to the clk_half edge, so the core retimes it to ck falling as CTRL expects. A disabled replica (`repl_en` low) sees no edge and returns zeros. The replica's copy of REFBUF is taken to pass an edge of the same direction as its half's close, so the H replica carries the falling skew and the loop cancels REFBUF's duty distortion. repl1_offset and repl2_offset hold whatever a real replica leaves over, defined so that a locked half's output edge is early by exactly that offset.

Each block also checks the timing that the digital picture takes for granted. SEL and MIX fail an assertion when their code changes while an edge is inside them, and the ring fails one when a pick target changes while its window is open (a late strobe or posclk).

## Parameters

Defaults are that tt budget (s = 75 ps, t_first = 1.2·s, d + t_in = 0.65 ns, τ = s), with K_PICK = 14 as in the RTL. Plusargs take the name shown with `_ps` appended. A per-half value takes `_h_ps` or `_l_ps` after the name, and a per-code delay is `+sel_h_3_ps=...` or `+mix_l_5_ps=...`.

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
| t_comb_set, t_comb_clear | 80, 80 | COMB, set and cleared (`t_comb` sets both) |
| t_drv_rise, t_drv_fall | 120, 120 | DRV with its 50 fF, each direction (`t_drv` sets both) |
| t_select | 250 | ck falling to DRV's select (its flop) |
| repl1_offset, repl2_offset | 0 | replica delay less the main path's and REFBUF's to the close, per half (`repl_offset` sets both) |
| tdc_step, tdu_step | sel_step, mix_step | TDC stage and TDU unit, per half |
| tdc_threshold_I | (I + 1)·tdc_step | gap at which TDC bit I sets, per half |
| sar_threshold_K | K·tdu_step + bbpd_offset | residual at which F reaches K, per half |
| bbpd_offset | 0 | bang-bang detector offset, per half |
| t_tdc, t_sar | 150, 3300 | close to tdc_q, close to sar_f (REPL2's last decision came 2.3 to 3.3 ns after the close in the transistor loop run at tt, after `posclk`) |

With these values d = t_pick + sel_min + mix_min + t_comb + t_drv = 500 ps. A per-bit or per-code value takes its index before the half, as in `+tdc_threshold_3_l_ps=...`.

## Testbench

`tb/model/model_tb.sv` drives ckref from an ideal source with the given period and duty, releases reset, and writes CTRL (en = 1, mode = track) through the register port. It records every edge of ckref and ckdll and forms its figures as Waveform measurements (section Figures) defines them for the transistor benches, so the model and the transistors are compared on the same definitions. An output edge is aligned when the nearest output edge of the same direction lies within 40 ps of its reference edge. With `+edges=FILE` it also writes every edge of ckref, ckdll and `lock` and the lock window (enabling clk_half edge and its cycle count) to FILE, and `tb/model/lock_count.py` counts lock_cycles from it with `lock_cycles` of `bench/edges.py`, the loop's own measurement. The sequence is:

1. Lock from enable at 200 MHz, then 40 cycles in track. The assertions: every edge of either pin from the lock flag on aligned, no lock drop, a phase error of at most 40 ps, and STATUS.lock_cycles equal to the lock time rounded as CTRL counts it (`lock_time_cycles`). The lock count itself is a figure, because the 8-cycle limit is judged on the transistor loop.
2. 200 to 100 MHz, then 100 to 200 MHz, 30 cycles each. The assertion: relock within 10 cycles after the step up, and every edge aligned after relock.
3. A 400 ps phase step at 200 MHz, 20 cycles each: late on the next rising edge, then early spread over one cycle (200 ps on a falling edge and 400 ps on the rising edge after it, so both phases stay within 45 to 55%), each with every edge aligned after relock. Then the early step on the rising edge alone, which leaves one low phase of 42%. The ring may flag that window short, so this case asserts aligned edges only while `lock` is high and a lock at the end, and prints the edges off after relock.
4. A period that puts the H window on a period boundary (its count moving from q to q + 1 periods) with 5 ps of jitter on every edge, so that the count alternates. The assertion: lock never drops (design review case R5).
5. With `+sweep_steps=N`, steps from 200 MHz down to 100 MHz in N steps, each relocked.
6. Back at 200 MHz, CTRL is set to bypass, CODE_H and CODE_L are written with the words read back after step 1, and CTRL is written with en, mode hold and preset. It is the kind of start from preset codes that the transistor loop uses. Then a late phase step in hold.
7. Track again, then the reference stopped high for 1 µs. The assertions: `ref_fault` rises and the `lock` pin falls while the reference is stopped (design review R6), and the DLL locks again once it returns.
8. CTRL disabled, then enabled in track with A of the H half read 4 high in every window. The set's held target then lies past the end of its window, so its held pick never fires. The assertions over 30 cycles: at least two acquisitions, `lock` never rises, bypass never falls, and ckdll keeps at least 56 edges, the reference's. The count is then read right and the DLL must lock.
9. CTRL written back to bypass. The assertions: `lock` low and ckdll still toggling.

Throughout, SEL and MIX assert that their code never changes while an edge is inside them, and ckdll must have no runt pulse. With `+ripple_mv=20 +ripple_mhz=1` only step 1 runs, the starved stages follow the ripple through S, and the bench prints the spread of the output edges (`dj_pp_ps`) in place of the alignment checks. With `+lock_only` only step 1 runs, with its checks.

Reference jitter comes in two forms: `jitter_ps` moves every edge by a uniform share of ±jitter_ps from the model's own seeded generator, and `jitter_rms_ps` adds a Gaussian of that rms to every edge, drawn by Box-Muller from a generator of its own seeded by `jitter_seed`, so the blocks' seeded metastability is the same with and without it. `run.sh` repeats step 1 (`+lock_only`) with 3 ps rms for seeds 1 to 10 and prints each lock count and their minimum, median and maximum.

| Figure | Meaning |
|---|---|
| lock_cycles | Waveform measurements (section Figures): the cycle, counted from the enabling clk_half edge, that holds the rise of `lock`, given only if every edge from there to the end of the lock window is aligned, else the window's length plus one; counted by `bench/edges.py` from the edge file |
| lock_time_cycles | time from the enabling clk_half edge to `lock` in reference periods, rounded up less 1%, which STATUS.lock_cycles must equal |
| jitter_seed_N_lock_cycles, jitter_lock_cycles_min, _median, _max | lock_cycles of step 1 alone with jitter_rms_ps of Gaussian reference jitter, seeds 1 to 10 |
| phase_error_ps | larger magnitude of the mean rising and mean falling offsets over the last 8 cycles |
| relock_cycles | 100 to 200 MHz step, from the disturbed edge to the first of 4 aligned edges in a row; with no such run, the time to the last edge plus one |
| relock_down_cycles | the same for 200 to 100 MHz |
| step_relock_cycles, settled_delay_ps | late phase step: relock, and the mean delay from each reference edge to the opposite output edge that it launches over the last 4 cycles |
| early_step_relock_cycles, early_settled_delay_ps | the same for the early step spread over one cycle |
| edge_step_relock_cycles, edge_step_unaligned_edges | the early step on the rising edge alone: relock, and the edges off by more than 40 ps after it |
| boundary_relock_cycles | relock after the step onto the period boundary |
| preset_relock_cycles | from the CTRL write that presets the codes in hold to the first of 4 aligned edges |
| hold_step_relock_cycles, hold_settled_delay_ps | late phase step in hold after the preset |
| stop_lock_cycles | reference cycles from the return of a stopped reference to `lock` |
| miscount_lock_cycles | reference cycles from the end of the count error to `lock` |
| sweep_relock_cycles, sweep_phase_error_ps | worst over the sweep |
| runt_pulses | output phases shorter than 40% of the reference's shorter phase |
| failures | assertions that failed, the blocks' own included |

The edge analysis is checked by `+selftest` on edge lists with known answers before every run: a 123 ps late rising edge against a 30 ps early falling one in both orders, a 45 ps early edge, the settled delay taken from the opposite output edge (2487.5 ps), edges 39 ps and 41 ps off, relock after five and after six late edges (3 cycles both, the second on the 1% margin), no relock at all (and its figure, 16 cycles), and an output with no edges, which must give no figure. `tb/model/test_model_fit.py` (pytest) checks the fit arithmetic on made-up deck outputs, the sign of the skew, of the supply sensitivity and of the replica offsets, the worst TDC threshold error picked by magnitude in both orders, and that a missing figure, a negative delay or a missing include fails. It also checks the lock count from edge files with known answers (lock in cycle 3 and 4, edges 39 and 41 ps off, one late edge before and after lock) and that a garbled line, a missing window or a missing file fails.

Plusargs of the bench: `duty`, `jitter_ps`, `jitter_rms_ps`, `jitter_seed`, `step_ps` (phase step, 400), `start_mhz` (200), `run_cycles` (40), `sweep_steps`, `ripple_mv`, `ripple_mhz`, `vdd`, `seed`, `lock_only`, `edges`, `ring_overflow_up` and `verbose`, which lists every unaligned edge.

## Running

    tb/model/run.sh [--sim both|icarus|verilator] [--out DIR] [--k N] [--jitter-seeds N] [--jitter-rms PS] [--half-logic FILE] [+name=value ...]

`--k` sets K_PICK of the core logic (14 by default, as in the RTL). `--jitter-seeds` (10) and `--jitter-rms` (3) set the jitter runs, and 0 seeds leaves them out. `--half-logic` builds the model with another copy of the core logic, which the planted-bug test of the core logic uses. The script builds with `iverilog -g2012` and `verilator --binary --timing`, runs the bench's self-test (`+selftest`) and then the sequence in both with the given plusargs, and prints the figures as `name = value` lines. It exits non-zero when a build or run fails, when any assertion fails, or when the two simulators disagree on any figure. The runs are deterministic, so a disagreement points to a race in the model or the RTL. Logs stay in `build/model/`. The Verilator build takes about 40 s and each run under a second.

## Fitting at a corner

`bench/model_fit.py` measures the blocks at the corner and runs the model with the fitted values. Under signoff it is the `model` bench (`python3 bench/model_fit.py model`), reading `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_VDD` and working in `$SIGNOFF_DIR`. Outside signoff it takes `--header`, `--netlist`, `--vdd` and `--dir`. `fit` in place of `model` stops after the fit, and `--k N` passes K_PICK to the model (14 by default). Five decks run, two at a time, each a single transient with trap integration on one thread:

| Deck | Circuit | Fitted |
|---|---|---|
| fine | REFBUF at 200 MHz through 50 Ω with 50 ps edges, ck loads, one ring_inv on each gate; picks from kit inverters into each half's SEL and MIX (H, L, H), COMB, DRV into 50 fF; the L half at codes (0, 0), the H half at (7, 7) | t_in, t_in_skew, t_div, t_gate, sel_min, sel_step, mix_min, mix_step, t_comb_set, t_comb_clear, t_drv_rise, t_drv_fall |
| ring | one ring half (`repl_en` high) with BIAS, its gate from kit inverters, 3.5 ns windows 2.25 ns apart, held target t = 20 (period 3, tap 2) into a SEL, live target t = 23 (period 3, tap 5) into a `sel_repl`, the strobe line on posclk; the second window is measured | s (from n0 rises 1 to 5), t_first, t_pick (transition 20 to pick_held), t_pick_reset, t_posclk, t_strobe |
| supply | the bare ring with its node loads, free running at vdd and 2% above | supply_sensitivity |
| replica_l, replica_h | REFBUF through 50 Ω with a 20 fF pad; one pick source into the ring's two pick buffers (clkbuf_8 for the held pick, clkbuf_16 for the live pick, each from a kit inv_2); the held pick into SEL and MIX at code 0, COMB and DRV into 50 fF; the live pick into REPL2 (`repl2` or `repl2_h`, SAR included), whose selector gives REPL1 (`repl1` or `repl1_h`, TDC included) its tap 0, both at D = 0; the other COMB input from kit inverters; the other half's two replica closes as kit inverters on the other clock; the second pick is measured | repl1_offset, repl2_offset, tdc_threshold_0 to 7 and sar_threshold_4 of the half |

The replica offset of a half is the replica's delay from the pick source to its REFBUF copy's edge (`xpath.edge`), less the main path's from the same source to the pin, less REFBUF's from the ckref pin to that half's close (ck rising for L, ckb rising for H). A positive offset is a slow replica, and it puts the half's output edge early. Both paths are timed from the common source, so the skew between the two pick buffers under their own loads is part of the offset. REPL1 and REPL2 are fitted apart, because REPL2's path runs through its own MIX from taps 0 and 1 while REPL1's MIX has its B input high. A TDC threshold is the time from the replica edge to the crossing of its compared tap (b2, a3, ... a9), less the time from the close to its close copy (ca1), with the arbiter taken as free of offset as its symmetric layout intends. The first SAR unit's threshold is found the same way, from REPL2's edge to the unit's replica output (o1) less the close to its close output (r1). Only that unit is timed, so the other SAR thresholds keep K·mix_step, and the SAR truncates as the circuit does.

The decks start from their operating point with the supply already on, so BIAS has settled before the first window. The ring bench ramps its supply from zero, which is why it must wait about 60 ns at ss. Each deck prints the drift of vbn and vbp from its operating point to a point in its measured window, and the fit fails if either drifts by more than 5 mV, which we estimate at about 1% of a starved stage's current. The ring deck takes it at the opening of its measured window, the replica decks at the close of theirs and the supply deck at the first timed rise, so the figure holds the kickback of the running stages as well. The largest in the runs under Results was 4.3 mV (vbp, L replica deck at ss), and every other was below 3.8 mV.

t_capture is taken as half of t_posclk. The script prints each fitted value as `fit_NAME = value`, then the replica errors as figures, then the model's figures:

| Figure | Meaning |
|---|---|
| repl_offset_l_ps, repl_offset_h_ps | REPL1 offset of each half, as fitted |
| repl2_offset_l_ps, repl2_offset_h_ps | REPL2 offset of each half, as fitted |
| tdc_threshold_error_l_ps, tdc_threshold_error_h_ps | the largest (by magnitude) of tdc_threshold_I − (I + 1)·sel_step over the bits that set D (0 to 6) |
| sar_threshold_error_4_l_ps, sar_threshold_error_4_h_ps | sar_threshold_4 − 4·mix_step |
| ring_pick_skew_ps | live pick delay (transition 23 to pick_live) less the held pick delay, from the ring deck; the model gives both picks t_pick, so this is reported only |

It fails, with the deck and its log named, when a deck errs or a measure is missing, and it never prints a figure it did not measure.

Note that a deck run outside signoff lacks its `.spiceinit` (`ngbehavior=hsa` among others), so figures are taken from signoff runs only.

The command bench receives only the cells named in its `cell` list, kit standard cells included, so that list must hold every xschem leaf and every sky130_fd_sc_hd cell that REFBUF, SEL, MIX, COMB, DRV, BIAS, the ring half, the strobe line, REPL1, REPL2, the TDC and the SAR use (the ring's clkbuf_8, clkbuf_16 and o21a_1 among them).

## Results

### Default parameters on this revision

`make model` (Icarus and Verilator, default parameters, 200 MHz, 50%) on the revision that raises `valid` only on a set whose held pick fires and returns CTRL to bypass on every acquisition. It took 55 to 61 s on two cores and 0.3 GB, most of it the Verilator build. The two simulators agree on every figure.

| Figure | This revision | Revision before |
|---|---|---|
| lock_time_cycles, lock_cycles (loop's count) | 7, 8 | 7, 8 |
| jitter_lock_cycles_min, _median, _max (3 ps rms, seeds 1 to 10) | 8, 8, 8 | 8, 8, 8 |
| relock_cycles | 9 | 9 |
| relock_down_cycles, boundary_relock_cycles | 10, 10 | 9, 9 |
| preset_relock_cycles | 7 | 4 |
| stop_lock_cycles | 14 | 14 |
| miscount_lock_cycles | 11 | (no case) |
| failures, runt_pulses | 0, 0 | 0, 0 |

The lock sequence below is unchanged to the picosecond, because the F window's held pick already runs the set's target. A relock now runs on the reference until both new sets have fired, where the revision before left COMB with no edges for 20 to 40 ns (the emptied bank), and this costs one cycle in the down step and on the period boundary. A preset waits for a checked window under its set. `make model-steps` (300 to 500 ps) passes with step_relock_cycles and early_step_relock_cycles of 1. Icarus runs with `+duty=0.45`, `+duty=0.55`, and with part of the tt and ss fits below set by plusarg (ring step, t_pick, SEL and MIX steps, and at tt the replica offsets), gave failures = 0, lock_cycles = 8 and relock_cycles = 9. With the return to bypass only on a lost valid, the 55% run and the ss values failed the step back to 200 MHz: a refresh had realigned the edges just before a slip from the step started an acquisition, and the output left COMB four edges later. Returning on the acquisition itself removed it. The corner fits through `signoff sim` were not repeated on this revision.

### Lock sequence

The table follows one enable from idle at 200 MHz (T = 5 ns), timed from the enabling clk_half edge. The model column is one Icarus run of the bench at the default parameters with a VCD (`+lock_only`, this revision). The two loop columns are the closed loop at tt on transistors with the logic as RTL under d_cosim (its logic VCD, in Verilog times, before the logic's output delays). That run acquired twice because of a stale overflow flag (design-failure note on stale overflow flags at enable), so its later steps are taken from the second acquisition, which started 20.0 ns after the enable with the rings already running (the L window that closed on the acquiring edge and the H window open on it took acquire).

| Step | Model, from the enable, L / H (ns) | Loop, first acquisition, from the enable | Loop, second acquisition, from its acquire |
|---|---|---|---|
| run and acquire | 0 | 0 | 0 (rings running) |
| first window used | 2.5 to 5.0 / 5.0 to 7.5 | the same ck phases | −2.5 to 0 / 0 to 2.5 |
| posclk that takes acquire (first live position) | 5.3 / 7.8 | 5.8 / 8.3 | 0.8 / 3.2 |
| registered live target, D and F windows | the next three posclks, 5 ns apart | cut by the second acquisition | the same |
| bank load (held_valid, fifth posclk) | 25.3 / 27.8 | | 20.8 / 23.2 |
| valid at CTRL | 27.4 (L retimed to ck falling) / 28.4 | | 21.4 / 23.8 |
| bypass falls | 30.0, a rising edge | | 25.0, a falling edge |
| lock_flag, rising-edge rule | 40.0 | none, the stale flag restarted acquisition at 20.0 | 30.0 |
| lock_flag, falling-edge rule (this revision) | 35.0 | not run | not run |

From the posclk that takes acquire to valid the two agree: 20.6 ns in the model's H half, 20.64 and 20.59 ns in the loop's halves. What sets the lock time is where that posclk falls. After an enable from idle, H's first window is the one after the enabling edge, and its valid (28.4 ns in the model, about 28.9 ns for the loop's first acquisition, whose posclk came at 8.3 ns) misses the falling clk_half edge at 25 ns by 0.5T plus the posclk and strobe delays. bypass then falls at 30 ns and a rising-edge lock comes at 40 ns, 9 by the loop's count. The loop's second acquisition locked in 6 cycles only because its rings were running: the H window already open on the acquiring edge took acquire, one reference cycle sooner. So the stale flag does not explain the model's 9 (the model's ring latch came up clear and CTRL acquired once), and we found no model mismatch that does. CTRL now lets lock rise on the falling edge after a rising-edge bypass, which puts it at 35 ns, 8 by the loop's count, and the loop should gain the same cycle from an idle enable.

With `+ring_overflow_up` the ring's latch is still set at the first posclk, the core logic takes that window as overflowed and does not use it, and the bank load comes one window later. valid_h then comes at 33.4 ns, bypass falls on the falling edge at 35 ns and lock rises at 40 ns, 9 by the loop's count with either lock rule. This costs a cycle only when a ring's latch is still set at the enable.

One more difference: in the loop, the L half's status reaches CTRL at the L strobe, about 1.4 ns after a clk_half edge (valid_l at 62.74 ns against the edge at 61.37 ns), not retimed to ck falling as the model's core and CTRL's timing contract have it. At 200 MHz and 50% it is off the lock path, because H comes later.

### Lock count on this revision

One run of `signoff sim signoff/estrel.toml model --corner NAME` per corner on this revision (schematic netlists, estimated wire loads, K_PICK = 14, 200 MHz, 50% duty), with CTRL's ring-start blank and falling-edge lock and the ring's latch coming up clear. The replica fits have moved since the runs in the next table, so only the lock figures and the failures are given here.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| lock_cycles (loop's count), lock_time_cycles | 8, 7 | 8, 7 | 8, 7 |
| jitter_lock_cycles_min, _median, _max (3 ps rms, seeds 1 to 10) | 8, 8, 49 | 8, 49, 49 | 8, 8, 8 |
| jitter_failures | 4 | 10 | 0 |
| phase_error_ps | 15.59 | 32.59 | 21.61 |
| failures (main sequence), bench exit | 0, 0 | 2, 1 | 0, 0 |
| CPU time (min), wall time (min) | 8.7, 4.9 | 8.4, 4.8 | 7.9, 4.5 |

The failing jitter seeds leave output falling edges 41 to 44 ps early for the whole run, which is the steady error of the codes they measured, not the lock time. Seeds 3 and 5 at the tt fit fail the same way with CTRL as it was before this revision (Icarus, `+lock_only +jitter_rms_ps=3`). At ss the two main-sequence failures are the 200 to 100 MHz step without relock and the period-boundary step, as in the table below.

### Model bench at the three corners

Each column is one run of `signoff sim signoff/estrel.toml model --corner NAME`, made before CTRL's falling-edge lock, on the schematic netlists (estimated wire loads, no layout) with the rewritten REPL1 and REPL2, the shared replica selector and the clock-buffered picks, K_PICK = 14, 200 MHz and 50% duty. Every replica error in the table is fitted in the same run and fed to the model. CPU time is user plus system time of the whole bench (`/usr/bin/time` around `signoff sim`), with two decks at a time.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| repl_offset_l_ps, repl_offset_h_ps (REPL1) | +7.12, −2.94 | +18.20, −6.34 | +15.04, −0.57 |
| repl2_offset_l_ps, repl2_offset_h_ps | +20.73, +0.86 | +36.72, −1.53 | +19.36, +4.34 |
| tdc_threshold_error_l_ps, _h_ps | +36.92, +34.47 | +29.38, +19.75 | +51.52, +46.41 |
| sar_threshold_error_4_l_ps, _h_ps | −6.29, −14.47 | −16.18, −7.31 | −5.73, −4.28 |
| ring_pick_skew_ps | −38.97 | −51.27 | −33.58 |
| s_ps, t_pick_ps | 85.73, 550.27 | 128.61, 769.73 | 64.13, 460.83 |
| sel_step_ps, mix_step_ps | 86.85, 11.91 | 132.69, 20.21 | 65.78, 8.81 |
| phase_error_ps | 28.60 | 39.94 | 17.36 |
| lock_cycles (loop's count), lock_time_cycles | 9, 8 | 9, 8 | 9, 8 |
| relock_cycles | 9 | 9 | 9 |
| relock_down_cycles, boundary_relock_cycles | 9, 9 | 31, 31 (no relock) | 9, 9 |
| edge_step_unaligned_edges | 0 | 6 | 0 |
| jitter_lock_cycles_min, _median, _max (3 ps rms, seeds 1 to 10) | 9, 9, 9 | 50, 50, 50 | 9, 9, 50 |
| jitter_failures | 0 | 19 | 1 |
| failures (main sequence) | 0 | 2 | 0 |
| bench exit, relock_model | 0, met (9 cycles) | 1, not measured | 0, met (9 cycles) |
| CPU time (min), wall time (min) | 6.8, 3.8 | 6.4, 3.6 (5.3, 3.1 in a second run with the same figures) | 7.0, 4.0 |

REPL2's offset in the L half is the error that matters. REPL2 is 4 to 19 ps slower than REPL1 there. The two paths differ in MIX's inputs (taps 0 and 1 from the selector's buses in REPL2, tap 0 with B held high in REPL1), but which difference costs the time was not measured. The model no longer takes REPL2 to have REPL1's offset. At ss its +36.7 ps puts the phase error at 39.9 ps, the 200 to 100 MHz and period-boundary steps do not relock within the run, and every jitter seed leaves edges over 40 ps. At tt and ff the main sequence passes, and one ff jitter seed leaves edges off after lock.

We checked the share of each error on the ss fit with Icarus (`tb/model/run.sh --sim icarus --jitter-seeds 3`, the bench's plusargs less the named ones):

| Fit at ss_n40C_1v71 | phase_error_ps | relock_down_cycles | failures | jitter_failures (3 seeds) |
|---|---|---|---|---|
| every value fitted | 39.94 | 31 | 2 | 6 |
| TDC thresholds at (I + 1)·sel_step | 39.94 | 31 | 2 | 6 |
| sar_threshold_4 at 4·mix_step | 39.94 | 31 | 2 | 6 |
| REPL2 offsets set to REPL1's | 19.72 | 9 | 0 | 2 |
| both replica offsets at zero | 19.72 | 9 | 0 | 0 |
| no replica error at all | 8.32 | 9 | 0 | 0 |

The TDC thresholds still set late, by 23 to 37 ps in the L half at tt and by up to 52 ps at ff, bit 0 the most, but in this sequence they move no figure on their own.

ring_pick_skew_ps is the live pick's delay less the held pick's in the ring deck, each into its own selector. The live pick's clkbuf_16 is 34 to 51 ps faster than the held pick's clkbuf_8. The replica decks time both buffers from one source and so carry their part of this skew in the offsets, but not any skew from the two pick flops, and the model gives both picks the held pick's t_pick.

t_pick (transition 20 to pick_held, 6.4 steps at tt) and t_pick_reset (612 ps at tt) grew with the clock-buffered picks. The reset now comes after the model's capture time, which exposed an ordering fault in the ring model (design-failure note on the pick reset after the capture).

### Earlier runs

The runs below were made before the replica rewrite, on REPL1 with its own selector and REPL2 left out of the fit, with the replica offsets and TDC thresholds fitted at the corner (K_PICK = 14, 200 MHz, 50%):

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| repl_offset_l_ps, repl_offset_h_ps | +30.24, −14.03 | +54.89, −1.52 | +24.03, −15.98 |
| tdc_threshold_error_l_ps, _h_ps | +14.09, +19.15 | +34.97, +45.65 | +21.07, +22.89 |
| phase_error_ps | 47.14 | 65.94 | 32.38 |
| lock_cycles (loop's count) | 52 (edges off after lock) | 50 (edges off after lock) | 11 |
| relock_cycles | 9 | 31 (no relock) | 9 |
| failures (main sequence), jitter_failures | 9, 15 | 13, 20 | 0, 7 |

The same fits with the replica offsets and TDC thresholds left at zero error (Icarus) passed at every corner with phase_error_ps of 7.93, 14.74 and 1.84, lock_cycles = 9 and relock_cycles = 8. The default parameters give lock_cycles = 9 and, with jitter, 9 for nine seeds and 11 for one.

Run at the default (tt budget) parameters unless a row names a fit, with the rounding SAR and no replica errors. lock_cycles in these rows is the rounded lock time, now printed as lock_time_cycles. CTRL "mended" is a scratch copy of `rtl/estrel_ctrl.sv` with the two changes given under the faults below, kept outside the project.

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
- At ss_n40C_1v71 the ring half's posclk (1.34 ns after the close) and the strobe line (0.91 ns more) used to put the bank load 2.25 ns after the close, later than the H half's next window at 200 MHz and 55%, so the held target moved inside that window. With the clock-buffered picks the ss fit gives 1.09 ns and 0.90 ns, 1.98 ns in all, which leaves about 0.25 ns of the 2.25 ns gated time less the REFBUF skew. The model sequence runs at 50% duty only, so this margin is computed from the fit, not simulated.
- The model used to give its lock time rounded to whole periods. Waveform measurements (section Cycles) counts the cycle that holds the rise of `lock`, and the enabling edge and `lock` both follow a ckref rising edge by REFBUF, the divider and CTRL, so that count is one higher for the same run. The model now counts lock_cycles with `bench/edges.py`. With CTRL's rising-edge lock the logic took 9 cycles by that count (8 rounded), over the 8 that the transistor loop must meet. With the falling-edge lock it takes 8 (7 rounded); see Lock sequence.
- A phase step that moves one reference edge 400 ps early leaves one low phase of 2.1 ns. At ss with K_PICK = 14 that window holds 15 positions against k + 2 = 16, so the core logic raises `short`, CTRL acquires again, both banks load an empty tap and ckdll has no edge for two cycles while `lock` is low. The sequence is in the design-failure note on the short window after an early phase step.
- With every replica error fitted from the rewritten replicas (figures under Results), REPL2's L-half offset (+36.7 ps at ss, 18.5 ps over REPL1's) leaves the rising edges early at ss, close to 40 ps, and the 200 to 100 MHz and period-boundary steps do not relock within the run. Setting REPL2's offsets to REPL1's clears both at ss.
