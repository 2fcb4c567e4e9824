# Replica lines and code generators

Each half has two replica lines that set its fine codes open-loop, as in Hsieh et al., "A 6.7 MHz to 1.24 GHz 0.0318 mm2 Fast-Locking All-Digital DLL Using Phase-Tracing Delay Unit in 90 nm CMOS" (JSSC 2016), Section III-C. Both start from the half's live pick and run it through copies of the main path: SEL, MIX at F = 0, the combiner, DRV with its 50 fF and a copy of REFBUF. The copy's output edge therefore leads the half's `close` edge (ck for the L half, ckb for the H half) by exactly the delay that the main path still has to add. REPL1 measures that gap with a TDC in SEL steps and gives D. REPL2 applies D and resolves the rest in mixer steps with three tunable delay units and gives F.

## Blocks

| Block | Ports | File |
|---|---|---|
| repl1, repl1_h | pick close q0 .. q7 vbn vbp vdd vss | spice/repl1.sp |
| repl2, repl2_h | pick close d0 d1 d2 f2 f1 f0 vbn vbp vdd vss | spice/repl2.sp |
| repl_path_l, repl_path_h | pick d0 d1 d2 edge close vbn vbp vdd vss | spice/repl1.sp |
| tdc | in close q0 .. q7 vbn vbp vdd vss | spice/tdc.sp |
| tdu4, tdu2, tdu1 | in_o in_r out_o out_r s sb vbn vbp vdd vss | spice/tdu.sp |
| bbpd | a b s sb vdd vss | spice/bbpd.sp |

| Leaf cell | Ports | Use |
|---|---|---|
| bbpd_mutex | a b ga gb vdd vss | arbiter: grants the first rising edge, with a filter on each grant |
| tdc_trim | node vss | 0.8 µm by 0.8 µm MIM trim on each TDC line node |

`repl1` and `repl2` serve the L half and `repl1_h` and `repl2_h` the H half. The L path sets the combiner copy and compares the copy's `ck` with `close`. The H path clears it and compares the copy's `ckb`, and its DRV copy sees an inverted `close` as its `ck`, so that `ck` is high at the H edge as in the main path. In both, the other combiner input is the inverted pick, which returns the copy once the pick drops after the close.

q is a raw thermometer word: q(j) is high when the replica edge has passed j + 1 SEL steps at the close. The core logic removes bubbles and takes D as the position of the first zero. f2 to f0 are the three decisions, F = 4·f2 + 2·f1 + f0. Both are retimed after the close and hold until the same point after the next close. The bench reads q 1.5 ns and f 2.0 ns after the close.

## TDC

The TDC line is a copy of SEL's own line (`fine_split`, two antiphase lines of `ring_inv`, `fine_xc` at every node), so every tap has a rising edge one step after the one before. A kit inv_2 drives it from the replica edge. The close runs through the same inverter and the first stage of the same line, eight copies in parallel because it drives eight arbiters. Replica tap k then beats close tap 1 exactly when the gap exceeds (k − 1) steps, and the edges that meet at each arbiter have the same shape. Taps 2 to 9 give q0 to q7.

From stage 1 on, every node of both lines carries an arbiter input (a real one on a compared rising node, one with its other input held low elsewhere) and a `fine_load`, exactly as each copy of the close line's stage 1 does, so the two lines match stage for stage. A SEL node carries two tristate inputs instead, and an arbiter input loads a node less, so each node has a `tdc_trim` capacitor. The trim was chosen at tt against the SEL of this revision, and the bench prints both steps. It must be redone whenever SEL's node load changes.

The arbiter (`bbpd_mutex`) is a pair of cross-coupled NAND gates with a grant filter. It is symmetric, so it has no systematic offset, and its inputs have the gate area of one `fine_load`. Each grant is retimed by a kit flop clocked twelve inverters after the close line's second stage. By then an arbiter has resolved unless its two edges came within a small fraction of a picosecond, and the replica edge has not yet fallen, which would hand every grant to the close. The replica edge falls only after the pick has dropped and crossed the replica path, at least about 0.6 ns after the close.

## REPL2

The replica edge `o0` and the close start two paths through three tunable delay units. Each unit path is a copy of SEL's head at D = 0 (line, buses and their loads, with taps 0 and 1 selected) followed by MIX's own cells at code 0 or code U, so a unit's step is a mixer step and tracks MIX over PVT. A kit buffer ahead of each unit gives the detector before it time to set the next unit's cells.

- Unit 1 (U = 4) always delays the replica path by four steps. Its detector (`bbpd`) tells whether the residual exceeds four steps, which is f2.
- With s high the next unit adds its U steps to the replica path, with s low to the close path. Units 2 (U = 2) and 3 (U = 1) give f1 and f0.
- A residual below zero gives F = 0 and one above seven steps gives F = 7.

The three grants are retimed by kit flops clocked fourteen inverters after the close path's last unit, because the last arbiter compares edges at most one step apart and needs its metastable time.

## Bench

bench/repl.sp runs the L half at 200 MHz. A short first run measures the replica delay, the SEL step τ (taps 2 to 8 of the replica's SEL), the TDC step and the mixer step (a probe copy of SEL and MIX at F = 7 against REPL1's own MIX output, divided by 7). The main run then moves the pick by τ/4 a window, so the gap between the replica edge and `ck` goes from −τ/2 to 7.25τ over 32 windows. REPL2's pick is REPL1's one window later, so in every window REPL2 meets the gap that REPL1 coded the window before, with that word turned into D by kit gates (count of ones, at most 7, without bubble correction). The gaps are measured, not assumed, between the 50% crossings of the replica's REFBUF copy and `ck`.

| Figure | Meaning |
|---|---|
| tau_ps, tau_tdc_ps | SEL step and TDC step |
| mix_step_ps | MIX step at D = 0 |
| d_repl_ps | pick to replica edge |
| tdc_code_errors | windows whose count of ones differs from floor(gap/τ) by more than 1 |
| bubbles | words that are not a thermometer code |
| tdc_residual_min_ps, tdc_residual_max_ps | range of gap − count·τ over gaps from 0 to 8τ; [0, τ) is ideal |
| sar_worst_error_ps | largest \|gap − D·τ − F·step\| over REPL2 windows with gaps from 0 to (6 + 7/8)τ |
| sar_windows | number of those windows |

## Results

Schematic, bench/repl.sp, L half only. The tt row comes from the run before the last three fixes (retiming of both code generators, stage-1 loads of the TDC, calibration after the first window), so its REPL1 figures stand but REPL2 gave no valid figure there. The ss row is the current design. ff has not been run.

| Figure | tt_025C_1v80 | ss_n40C_1v71 |
|---|---|---|
| tau_ps | 85.1 | 128.4 |
| tau_tdc_ps | 86.1 | 137.1 |
| mix_step_ps | 13.2 | 15.9 |
| d_repl_ps | 529 | 724 |
| tdc_code_errors | 0 of 32 | 0 of 32 |
| bubbles | 0 | 0 |
| tdc_residual_min_ps, max | 16.5, 103.0 | 8.0, 168.2 |
| sar_worst_error_ps | not valid | 68.6 (29 windows) |

What these show:

- The TDC gives clean thermometer words with no bubble at either corner, and every count is within one of floor(gap/τ). Its thresholds sit late, by about 27 ps at tt and about 40 ps at ss, so D is one low over that part of each step. The trim that matches the TDC step to SEL's at tt leaves it 7% long at ss.
- At ss REPL2's decisions come out about 25 ps late, so F is one to two codes low. The likely cause is that the detector's grant reaches the next unit's mixer cells after its bus has started to fall. A longer buffer ahead of each unit is the next change.
- In the first REPL2 window after every change of D, F came out 7 with the residual near −65 ps. D comes from REPL1's word, which changes about 0.5 ns after a close, while REPL2's own return edges from the previous window are still in its SEL. That is the code change with an edge in flight that MIX and COMB must never see. The bench will have to hold D until REPL2 is idle, and so will the core logic, which drives REPL2's D combinationally.
