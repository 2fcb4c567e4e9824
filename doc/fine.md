# Fine path and output

The fine path takes each half's pick through the selector (SEL) and the mixer (MIX) into the latching combiner (COMB), and the output multiplexer and driver (DRV) put the combiner or the buffered reference on `ckdll`. REFBUF buffers the reference, divides it by two and gates the rings. Every timed edge in the path is a single transition from the pick's rising edge, and the opposite edges only restore the path between picks, so most stages are skewed toward their timed edge.

## Blocks

| Block | Ports | File |
|---|---|---|
| refbuf | ckref run ck ckb clk_half gate_h gate_l vdd vss | spice/refbuf.sp |
| sel | in d0 d1 d2 tap_a tap_b vbn vbp vdd vss | spice/sel.sp |
| mix | a b f0 f1 f2 out vdd vss | spice/mix.sp |
| comb | set_in clr_in out vdd vss | spice/comb.sp |
| drv | comb_in ck bypass ckdll vdd vss | spice/drv.sp |

Codes are binary with d0 and f0 the least significant bits. D and F must only change while the half is idle (its pick low and its edges through), because a code change with an edge in flight can put a false rising edge on the combiner.

| Leaf cell | Ports | Use |
|---|---|---|
| fine_split | in c vdd vss | complement at the head of the SEL lines |
| fine_xc | a b vdd vss | minimum cross-coupler between the two lines |
| fine_tri | in en out vss | SEL bus pull-down (input at the rail, enable at the bus) |
| fine_load | in vss | dummy with the gate load of one fine_tri input |
| fine_reset | in out vdd | bus restore, gated by the pick |
| mix_cell | in enb out vdd | gated MIX pull-up |
| mix_reset | a b out vss | MIX restore while both inputs are high |
| comb_latch | set_in clr_in out vdd vss | the whole combiner |
| drv_nand | a b y vdd vss | first level of the output multiplexer |
| drv_out | a b y vdd vss | output NAND into 50 fF |
| fine_ckbuf | in out outb vdd vss | reference buffer with ck and ckb |

## REFBUF

The reference goes through two standard-Vt inverters to `ck`, and a third gives `ckb`. A kit flop clocked by `ck` toggles `clk_half`, so it rises on `ck` rising. It has no reset and starts in either state, which only sets the parity of `clk_half`.

`gate_h` is NAND(`ck`, `run_h`) and `gate_l` is NAND(`ckb`, `run_l`). `run_h` comes from a latch that is open while `ck` is low and `run_l` from one open while `ck` is high, so each copy of `run` only changes while its own ring is gated. A change of `run` can therefore neither open nor close a window early. `run` changes just after a `clk_half` edge, inside a high phase, so `run_l` follows it at once and `run_h` at the next falling edge.

## SEL

The selector must step in exactly the ring's stage delay, so it is a line of `ring_inv` stages under the same `vbn` and `vbp`. An inverting stage gives taps of alternating polarity, while MIX needs both of its inputs rising. Two lines therefore run in antiphase: line a starts at `in` itself and line b at its complement from `fine_split`, and a minimum cross-coupler at every node keeps them together. Tap i is a(i) for even i and b(i) for odd i, so every tap is a rising edge one stage after the one before. Each line has a ninth, dummy stage so that tap 8 sees the same load as the others, and every line node carries two tristate-input loads (real or `fine_load`), so both lines are loaded alike.

The bus `tap_a` is pulled down by the fine_tri of tap D and `tap_b` by that of tap D + 1, decoded from D by kit gates. Both buses are restored by a pfet while the pick is low. The pfet is weaker than the pull-down, because it turns on when the pick falls while the selected tap may still be high. Taking line a from `in` directly keeps D = 0 lean, at the cost of a longer first step, because `b0` trails `in` by one inverter.

## MIX

MIX has eight gated pull-up cells on each input, driven by a thermometer code decoded from F. Cell j of the A side is on for F ≤ j and cell j of the B side for F > j, and one dummy per side completes the eight: always on for A and always off for B. Eight cells are therefore on at every code, and the output rises from the edge of `a` toward that of `b` in eighths of the tap spacing as F goes from 0 to 7.

The cells only pull up. The output is restored by a weak two-transistor stack that conducts while both inputs are high, so it turns off as `a` falls and no cell fights it while the two edges are mixed. The stack is drawn at L = 0.5 µm, weak against one cell and still able to restore the output in about 0.7 ns at ss.

The steps are even only while the output is still low when `b` arrives, so the eight cells must take about 7/8 of a tap spacing or more to carry the output to the combiner's threshold. Otherwise the A cells alone reach it at low F and the first steps shrink. The cells are minimum width (0.42 µm) for this reason. Wider cells give a faster mixer at the cost of linearity (see Measured figures).

The mixer spans the two bus edges it is given. If `tap_b` falls later than the next tap brings `tap_a` down, the eighth step (F = 7 to the next tap at F = 0) is short by that skew and the whole sweep bends toward it.

## COMB

The combiner is one latch node with a weak keeper. The rising edge of `set_in` drives a NAND whose other input is `set_in` delayed and inverted by three L = 0.3 µm inverters. Its output is a short low pulse on a single pfet that pulls the output up. The rising edge of `clr_in` drives a two-nfet stack whose other gate is the delayed inverse of `clr_in`, which pulls the output down. Both inputs act on their rising edge only, so the levels they hold afterwards do not matter, and a pulse ends before the other half's edge can arrive.

## DRV

`bypass` is taken by a kit flop on the falling edge of `ck`. The select therefore changes just after `ck` falls. `ck` is then low, and so is the combiner, whose falling edge leads the reference's falling edge by the DRV delay while `ck` trails it by t_in. The multiplexer is a NAND-NAND pair, and the second NAND drives `ckdll`. The combiner's path through it has only nfet stacks on its timed falling edges and single pfets on its rising ones.

## Measured figures

From bench/fine_path.sp on the schematic, run as the `fine_path` bench of signoff/estrel.toml (`signoff sim signoff/estrel.toml fine_path --corner NAME`), with the ring's own `ring_inv` and `bias`. The reference comes from a 50 Ω source with 50 ps edges. Each pick is driven by a kit inv_2 standing for the pick flop's output, `ck` carries DRV plus an estimated 15 fF of core clock load (10 fF on `ckb`), and `ckdll` drives 50 fF. Each code bit of each half comes through its own kit buf_1, as from its bank, and `run` and `bypass` come through a buf_4 and a buf_2 as from CTRL, all fed from sources through 100 Ω. Each half's codes change 3 ns before its own pick.

fine_min runs from the SEL input to `ckdll` at D = 0 and F = 0. Its rising edge comes through the L path and the combiner's set, the falling edge through the H path and its clear. S is d ln t / d ln V from runs at vdd ± 2%, of the SEL delay from D = 0 to D = 7 and of fine_min's rising edge.

The MIX sweep runs F = 0 to 7 at D = 3 and then D = 4 at F = 0, in both halves, and D = 3, F = 0 and D = 4, F = 0 are each held for a cycle before they are measured. bench/fine_figures.py forms the figures from the printed delays. The MIX error is the largest distance of the delays at F = 0 to 7 from the straight line from F = 0 to the next tap's F = 0, so a short last step counts. It is taken from the pick to the MIX output (loaded by COMB) and again to `ckdll`, and the worse half is printed.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| t_in, ckref pin to ck, worse edge (ps) | 116 | 144 | 103 |
| fine_min rise / fall (ps) | 370 / 354 | 529 / 502 | 283 / 274 |
| fine_min + t_in (ps) | 486 | 673 | 386 |
| SEL step τ, mean of D = 0..7 (ps) | 86.4 | 132.1 | 65.3 |
| SEL range, D = 0 to 7 (ps) | 605 | 924 | 457 |
| SEL worst step deviation (ps) | 16.4 | 20.8 | 17.1 |
| MIX step, mean (ps) | 10.34 | 16.0 | 7.8 |
| MIX error at the MIX output, mix_error_ps (ps) | 11.1 | 13.9 | 7.7 |
| MIX error at `ckdll`, mix_error_pin_ps (ps) | 11.1 | 14.0 | 7.6 |
| MIX worst step deviation at the MIX output (ps) | 11.1 | 13.9 | 7.7 |
| Fine range, D = 0 F = 0 to D = 7 F = 7 (ps) | 691 | 1066 | 522 |
| S of SEL (D = 0 to 7) | -1.18 | -1.36 | -1.23 |
| S of fine_min | -2.15 | -3.14 | -1.69 |
| Shortest ckdll phase through bypass on and off (ns) | 3.48 | 3.47 | 3.49 |
| Run time of the bench (CPU s) | 372 | 390 | 442 |

The mixer has not changed, so fine_min and d are the same as before this bench was reworked. The SEL step is within 6% of the stage delay measured for the ring (86, 125 and 64 ps at tt, ss and ff). The worst SEL step is the first one, because `b0` trails `in` by an inverter and the cross-couplers only pull the lines together over the next two stages.

The MIX error misses the 5 ps budget at every corner, and at ss also the 10 ps limit that the drawn mixer will be held to. Nearly all of it is the last step, F = 7 to the next tap, which is -0.8 ps at tt (code 7 comes after the next tap's code 0) and 2.1 ps at ss against means of 10.3 and 16.0 ps. The cause is in SEL: `tap_b` falls about 9 ps (tt) late, because its driver shares a decoder output with the `tap_a` driver and the fall of `tap_a` pulls that output down (see the failure note "MIX: short last step from a late tap_b"). We ran the same bench with a scratch copy of SEL in which the `tap_b` tristates have their own nor3_1 decoder outputs (not kept). The tt column comes from a longer scratch version of the bench that holds every code for two cycles and uses the second.

| Trial SEL, tap_b on its own decoder outputs | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| MIX error at the MIX output (ps) | 2.3 | 4.4 | 1.8 |
| MIX error at `ckdll` (ps) | 1.3 | 1.4 | 1.8 |
| fine_min (ps) | 371 | 530 | 283 |

What remains is a short first step at the MIX output (8.4 ps against 10.35 ps at tt, 11.7 ps against 16.0 ps at ss), where the seven A cells nearly reach the combiner's threshold before `b` falls. Wider cells make it worse. We swept the cell width in a scratch deck of one half (SEL trial copy, MIX and COMB with DRV as load, codes changing 1.5 ns before each pick), with these errors at the combiner output and delay changes against the 0.42 µm cells:

| Cell width (µm, both pfets) | 0.42 | 0.5 | 0.6 | 0.84 |
|---|---|---|---|---|
| error at tt (ps) | 1.6 | 3.4 | 4.6 | 7.5 |
| delay change at tt (ps) | 0 | -15.6 | -21.5 | -28.2 |
| error at ss (ps) | 1.7 | 3.1 | | |
| delay change at ss (ps) | 0 | -21.7 | | |

At the MIX output itself the 0.5 µm cells reach 8.9 ps at ss, so the cells stay at 0.42 µm. This deck measured the next tap right after D stepped up by one, so its errors may be off by up to about 1.5 ps (see the failure note "Fine path bench: MIX sweep measured right after code changes").

The ring gates were checked in the same run: `run` rises inside a high phase and falls inside a low phase, which gives exactly three H and four L windows, each within 12 ps (tt), 26 ps (ss) and 7 ps (ff) of the `ck` phase it follows, and `clk_half` toggles at half the reference. The bypass run switches `bypass` inside a high phase of `ck`, and `ckdll` moves between the combiner and the reference with ten clean edges. Its shortest phase is the combiner's own high time in this bench (3.5 ns).

d adds the pick (tap mux, flop and period compare) to fine_min. fine_min + t_in therefore leaves 164 ps for the pick at tt against the 0.65 ns target and 427 ps at ss against 1.1 ns. The ff wish of 0.40 ns is not met (386 ps before the pick), but the ring is not as fast there as feared (64 ps against 45 ps).

## Limits and open points

- The MIX error through the present SEL is 7.7 to 13.9 ps, over the 5 ps budget, because `tap_b` falls late (see Measured figures). The fix is in SEL and was measured only in a scratch copy.
- The codes need time to settle before a pick, and SEL lags by one pick when D steps up by one (see the failure note "Fine path bench: MIX sweep measured right after code changes"). The first output edge after such a bank load lands about 2 to 3 ps late.
- The SEL input carries about 17 µm of gate (one `ring_inv`, `fine_split`, one cross-coupler and two tristate inputs) plus 1 fF of wire, so fine_min holds only for a pick driver at least as strong as a kit inv_2.
- Restore time sets how soon a half can pick again. At ss with D = 0 the bus is high 0.32 ns and the MIX output is below half the supply 1.04 ns after the pick falls (scratch deck, same cells). With D = 7 the falling edge needs up to 0.94 ns more to reach the bus. At 200 MHz with a 45% reference the next L pick comes at least 2.25 ns after its window closed, which leaves about 0.3 ns.
- Before the first `ck` edge after power-up the `run` latches hold an unknown state, so one partial L window can open with `run` low. The combiner and the DRV select also power up in either state until the first pick and the first `ck` fall.
- The DRV select and `clk_half` come from kit flops without reset. Both settle on the first `ck` edges.

## Fine bench

bench/fine.sp (the `fine` bench, row fine_sweep) holds the L half's SEL, MIX, COMB and DRV into 50 fF, its REPL1 and REPL2 with their code generators, and REFBUF fed from a 50 Ω source with 50 ps edges and a 20 fF pad load. ck carries the main DRV, REPL2 and the inputs of REPL1_H (its TDC head and DRV copy), and ckb carries REPL1 and the input of REPL2_H. Each pick comes from a kit flop (dfrtp_1) and two kit inverters, fired by the picked edge and cleared from just after the close until ck falls, as the ring's picks are. The held pick also carries the D input of the ring's fired flop. A bench pulse through two kit inverters stands for the H path and clears the combiner inside each high phase.

The thermometer word goes to D by kit gates (count of ones, at most 7, without the core's bubble correction). A bank of kit flops with reset loads once a window, after REPL2's last sample: REPL1's D into REPL2's register, and that D with REPL2's F into the main path's register.

A first run of 14 ns holds the codes at zero and fires both picks together. It measures t_in, fine_min (held pick to ckdll), τ (SEL taps 2 to 8), the replica figures listed in doc/repl.md, and the time that REPL2 needs, which sets the bank's load time. The sweep then places eight leads from the pick to the reference pin at fine_min + (m + 1/2)·(6 + 7/8)·τ/8, so the picked edge crosses the fine path's whole window, which contains the (k − 1)·s to (k + 2)·s of the costing with its margins. Each lead is held for two windows, REPL1 in the first and REPL2 in the second, and the main path meets it with those codes in the window after. worst_error_ps is the largest |ckdll − ckref| at 50% over the eight leads. Where REPL2 finishes too late for the bank to load between windows at 200 MHz, the sweep runs at 100 MHz, and period_ns says which.

The transients run with a 10 ps maximum step. At the former 50 ps step the path delays came out up to 22 ps long, and an unrelated breakpoint moved them by as much (doc/failures/fine-bench-time-step.md).

The merged revision, with both REPL2's held decisions and REPL1 comparing on the clock that falls at its close, gave a worst error of 27.0 ps at tt, 47.2 ps at ss (100 MHz) and 20.3 ps at ff, with replica offsets of 1.3 to 7.7 ps and REPL2's last sample 4.74 ns after the close at ss (schematic, `signoff sim` of the `fine` bench with copies of signoff/estrel.toml, one corner a run). The tables below are from the revision with the held decisions alone.

Results, schematic, bench/fine.sp as `signoff sim signoff/estrel.toml fine --corner X` runs it, on the revision with REPL2's units steered by the held decisions (doc/repl.md), from a scratch configuration in build/ with the same cells less three kit cells that the bench does not use, one corner a run. The lead runs from the held pick to the reference pin, and the error is ckdll minus ckref (negative is early).

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| worst_error_ps | 25.9 | 46.2 | 20.2 |
| worst_error_ps, previous revision | 56.7 | 46.0 | 37.4 |
| period_ns | 5 | 10 | 5 |
| t_in_ps | 98.5 | 117.5 | 87.8 |
| fine_min_ps | 386.8 | 559.3 | 292.3 |
| tau_ps | 84.5 | 128.4 | 62.9 |
| replica_offset_ps (L) | 2.0 | 7.6 | 0.9 |
| sar_done_ps | 2878 | 4725 | 2236 |

F is followed by floor(gap/(τ/8)) in brackets, at most 7, with the gap at REPL2 taken as the residual plus F·τ/8.

| Lead | tt lead (ps) | tt D, F (floor) | tt residual, error (ps) | ss lead (ps) | ss D, F (floor) | ss residual, error (ps) | ff lead (ps) | ff D, F (floor) | ff residual, error (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 423 | 0, 2 (3) | 10.6, -12.9 | 619 | 0, 1 (2) | 26.5, -41.4 | 319 | 0, 1 (3) | 17.2, -19.1 |
| 1 | 496 | 0, 7 (7) | 30.7, -19.5 | 729 | 0, 7 (7) | 40.0, -36.2 | 373 | 0, 7 (7) | 24.2, -8.6 |
| 2 | 567 | 1, 6 (7) | 12.4, -21.8 | 845 | 1, 6 (7) | 18.1, -39.7 | 425 | 1, 4 (6) | 17.0, -19.5 |
| 3 | 644 | 2, 6 (6) | 9.3, -13.6 | 956 | 2, 5 (6) | 20.1, -35.1 | 485 | 2, 4 (5) | 12.7, -15.3 |
| 4 | 717 | 3, 4 (5) | 17.7, -25.9 | 1066 | 3, 4 (4) | 14.6, -32.1 | 539 | 3, 3 (4) | 11.7, -14.9 |
| 5 | 789 | 4, 4 (4) | 7.1, -14.2 | 1176 | 4, 2 (3) | 28.0, -46.2 | 593 | 4, 2 (3) | 10.8, -14.2 |
| 6 | 862 | 5, 2 (3) | 17.8, -25.7 | 1287 | 5, 1 (2) | 25.1, -43.8 | 647 | 5, 0 (2) | 17.6, -20.2 |
| 7 | 934 | 6, 1 (2) | 16.9, -25.7 | 1397 | 6, 0 (1) | 21.7, -41.1 | 702 | 5, 7 (7) | 16.5, -19.9 |

The residual is the gap at REPL2 minus F·τ/8, which lies in [0, τ/8) for an ideal SAR (τ/8 is 10.6, 16.0 and 7.9 ps). Every error is early, and each is the residual plus the replica offset plus 1 to 3 ps at ff, 3 to 8 ps at tt and 7 to 14 ps at ss. fine_sweep is met at tt and ff and missed at ss.

In the previous revision F was 0 in windows whose residual was two to four steps (tt leads 0 and 5, ff leads 0, 4, 5 and 6), which the window traced at tt lead 5 showed to be a near tie at a detector that resolved after its flop had sampled, with the units following the other decision (doc/failures/repl-sar-bench-codes.md). With the units now following the held decisions, tt lead 5 gives F = 4 (it gave 0, error -56.7 ps) and lead 0 F = 2 (0, -36.5 ps), and ff leads 0, 4 and 5 give 1, 3 and 2 (0 each). ff lead 6 is still 0, two codes low with a residual of 2.2 steps (17.6 ps). Every ss code came out as before (1, 7, 6, 5, 4, 2, 1, 0), and so did the ss worst error within 0.2 ps: no ss window seems to have fallen near a switching point, and the ss figure is still a miss. The replica offsets moved by 0.3 ps or less at every corner.

What is left is a bias: F is one code below floor(gap/(τ/8)) at five of eight leads at tt and six at ss, and at ff one code below at three leads and two below at leads 0, 2 and 6. It lies in REPL2's thresholds, not in a disagreement between the flops and the units (doc/repl.md, Open points).

After REPL1 moved onto the opposite clocks with inv_8 TDC heads ("Replica lines and code generators", Output timing), which adds about 26 fF to ck and 18 fF to ckb, the tt run gave worst_error_ps = 25.59 and fine_sweep met, with no window at F = 0 (leads 0 and 5 gave F = 2 and 4, errors -12.9 and -13.7 ps). REPL2 is unchanged, so we read this as near ties at its first detector that moved with the clock edges, not as a fix. At ff the same revision gave worst_error_ps = 37.37 (met). ss was not rerun.

At lead 1 the code is D = 0, F = 7 with a residual of three steps. SEL's first step is about 1.5 τ, so D = 0 covers gaps up to there while F counts in eighths of the later steps and stops at 7. The main path at D = 0 also mixes over the longer step, which leaves the error smaller than the residual.

Before this revision (the leaner replicas and the REFBUF copy change), CI's run at the 50 ps step read 47.4, 58.5 and 49.1 ps, and the same bench gave 47.4 ps at tt here. After the leaner replicas alone, still at the 50 ps step, it gave 62.1 ps at tt, with the replica calibration figures within 1.4 ps of the run before (doc/repl.md, Size). The difference lies in REPL2's codes at leads 5 and 6 (F = 2 and 0 where the first run had 4 and 2), which at that step also moved with the step sequence.

A whole run took about 11 minutes at tt, 19 at ss (at 100 MHz) and 12 at ff (wall time, with one other run of ours and other designers' runs on the machine).
