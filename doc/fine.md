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

A first run of 14 ns holds the codes at zero and fires both picks together. It measures t_in, fine_min (held pick to ckdll), τ (SEL taps 2 to 8), the replica figures listed in "Replica lines and code generators", and the time that REPL2 needs, which sets the bank's load time. The sweep then places its leads from the pick to the reference pin at fine_min + (m + 1/2)·(6 + 7/8)·τ/8, m = 0 to 7, so that the eight of them cross the fine path's whole window, which contains the (k − 1)·s to (k + 2)·s of the costing with its margins. Each lead is held for two windows, REPL1 in the first and REPL2 in the second, and the main path meets it with those codes in the window after. worst_error_ps is the largest |ckdll − ckref| at 50% over the leads run. Where REPL2 finishes too late for the bank to load between windows at 200 MHz, the sweep runs at 100 MHz, and period_ns says which.

The transients run with a 10 ps largest step on KLU. At the former 50 ps step the path delays came out up to 22 ps long, and an unrelated breakpoint moved them by as much (see the failure note "Fine bench: time step too coarse for the path delays"). KLU and SPARSE 1.3 gave the same calibration figures within 0.04 ps at tt and to the printed digit at ss, and KLU ran the calibration run about 1.8 times faster.

### Leads in CI and the whole sweep

CI runs leads 5 to 7 only (`lead_from` and `lead_count` in the deck's sweep). The whole sweep is run outside CI:

```
make fine-sweep CORNER=ss_n40C_1v71
```

It runs copies of the deck and of signoff/estrel.toml in build/fine_sweep/, in which the bench may take 90 minutes, and prints every lead with the run's wall time and peak memory. Peak memory is the largest resident set of ngspice. LEAD_FROM, LEAD_COUNT, LEAD_STRIDE and MAX_STEP run other leads or a smaller largest step. The target fails when the run gives no worst_error_ps.

The leads were chosen from the whole sweeps below. At every corner the worst error of the whole sweep sits at lead 6 or 7, at a boundary of D: F comes out at 0 or 1 just after D steps to 5 or 6, and at ff lead 7 reads D = 5, F = 7 just before the step. The largest error outside leads 6 and 7 is 5.5 ps smaller at tt (lead 1), 4.2 ps smaller at ss (lead 0) and 5.2 ps smaller at ff (lead 3).

Lead 5 runs ahead of them because lead 6 at ss lies within about 0.5 ps of a switching point of F, where the windows run before it matter. CI first ran leads 6 and 7 alone, which gave the whole sweep's worst error at tt (20.95 against 20.9 ps) and ff (16.57 against 16.51 ps) with the same codes, but 31.6 ps against 34.7 ps at ss. There lead 6 read F = 2 where the whole sweep read F = 1 (residual 29.9 ps, 1.87 steps), with a gap at REPL2 0.86 ps longer. With lead 5 ahead of it the gap is 0.34 ps longer than in the whole sweep and F = 1 again. The gaps of the same lead differ by 0.04 to 0.12 ps between runs at tt and ff, while the leads agree within 0.06 ps. The runs differ only in the windows and the time that come before each lead, so we suspect a slow node such as BIAS settling after the operating point, besides the lag of SEL after a step of D (see the failure note "Fine path bench: MIX sweep measured right after code changes"). This is not traced, and a lead this close to a switching point can read one code apart in any run.

CI's three leads give the whole sweep's worst error within 0.2 ps at every corner, at the same lead and with the same codes: 20.94, 34.89 and 16.53 ps against 20.9, 34.7 and 16.5 ps at tt, ss and ff.

The choice rests on these runs only. After a change to SEL, MIX, REPL1, REPL2 or the kit's models, the whole sweep must be run again at every corner to confirm that CI's leads still give its worst error.

With the floorplan's wire loads the whole sweep was run again at tt and ss (`make fine-sweep` on 010c540, schematic with the extracted kit cells, 10 ps largest step, 100 MHz, 1,883 and 1,831 s, 1.93 GB each). Both find their worst error at lead 7, which CI sweeps, and equal to CI's figure:

| Lead | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt: D, F | 0, 2 | 0, 7 | 1, 6 | 2, 5 | 3, 4 | 4, 3 | 5, 2 | 6, 0 | |
| tt: error (ps) | -7.6 | -16.3 | -12.5 | -14.7 | -13.4 | -12.7 | -11.5 | -20.3 | 20.3 |
| ss: D, F | 0, 0 | 0, 7 | 1, 5 | 2, 4 | 3, 3 | 4, 2 | 5, 1 | 5, 7 | |
| ss: error (ps) | -47.8 | -29.5 | -40.1 | -44.0 | -40.8 | -38.4 | -35.6 | -49.5 | 49.5 |

At ss five of the eight leads miss the 40 ps of the specification, every one early, so the miss is not confined to a boundary of D. The ff whole sweep has not been rerun on these loads.

### Results

Schematic with every kit cell on its extracted layout capacitance, L half, design runs through `signoff sim` of signoff/estrel.toml and of the `make fine-sweep` copies. The decks of revisions 5f1c481, 3bfc5d7 and 348a488 differ only in the default lead range, which the copies set. The lead runs from the held pick to the reference pin, and the error is ckdll minus ckref (negative is early).

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| worst_error_ps, whole sweep (lead) | 20.9 (7) | 34.7 (6) | 16.5 (6) |
| worst_error_ps, CI's leads 5 to 7 (lead) | 20.94 (7) | 34.89 (6) | 16.53 (6) |
| worst_error_ps, leads 6 and 7 alone (lead) | 20.95 (7) | 31.58 (7) | 16.57 (6) |
| period_ns | 10 | 10 | 5 |
| t_in_ps | 119.7 | 142.8 | 107.4 |
| fine_min_ps | 387.2 | 560.8 | 292.1 |
| tau_ps | 84.5 | 128.1 | 62.8 |
| replica_offset_ps (L) | -0.5 | 4.5 | -1.3 |
| tdc_late_min_ps / max | -6.6 / -1.2 | -47.7 / -31.8 | 4.2 / 17.2 |
| sar_done_ps | 3091 | 5044 | 2392 |

The sweep now runs at 100 MHz at tt as well as at ss, because REPL2's last sample moved from 2.88 to 3.09 ns after the close with the extracted kit cells (see the failure note "Fine bench: sweep at tt falls back to 100 MHz").

F is followed by floor(gap/(τ/8)) in brackets, at most 7, with the gap at REPL2 taken as the residual plus F·τ/8. τ/8 is 10.6, 16.0 and 7.9 ps.

| Lead | tt lead (ps) | tt D, F (floor) | tt residual, error (ps) | ss lead (ps) | ss D, F (floor) | ss residual, error (ps) | ff lead (ps) | ff D, F (floor) | ff residual, error (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 419 | 0, 2 (3) | 12.7, -7.7 | 610 | 0, 1 (2) | 29.7, -30.4 | 315 | 0, 2 (3) | 12.4, -5.4 |
| 1 | 492 | 0, 7 (7) | 32.3, -15.4 | 720 | 1, 0 (0) | 3.2, -5.7 | 369 | 0, 7 (7) | 27.2, -4.9 |
| 2 | 564 | 1, 6 (7) | 12.2, -12.8 | 835 | 1, 6 (7) | 23.5, -30.0 | 420 | 1, 5 (6) | 12.5, -7.5 |
| 3 | 640 | 2, 6 (6) | 8.1, -4.1 | 946 | 2, 5 (6) | 25.3, -25.8 | 480 | 2, 4 (6) | 16.1, -11.3 |
| 4 | 713 | 3, 4 (5) | 15.2, -13.7 | 1056 | 3, 4 (5) | 19.9, -23.1 | 534 | 3, 3 (4) | 15.3, -11.1 |
| 5 | 786 | 4, 3 (4) | 15.2, -13.2 | 1166 | 4, 3 (4) | 17.6, -20.8 | 589 | 4, 2 (3) | 14.2, -10.3 |
| 6 | 858 | 5, 2 (3) | 13.2, -12.1 | 1276 | 5, 1 (2) | 29.9, -34.7 | 642 | 5, 0 (2) | 20.9, -16.5 |
| 7 | 931 | 6, 0 (2) | 22.4, -20.9 | 1386 | 6, 0 (1) | 26.2, -31.4 | 696 | 5, 7 (7) | 19.5, -15.2 |

fine_sweep is met at every corner, in the whole sweep and in CI's leads. Every error is early. Apart from lead 1 at tt and ff, each lies within 7 ps of the residual (error plus residual -0.6 to 5.0 ps at tt, -6.5 to -0.5 ps at ss and 3.9 to 7.0 ps at ff). There lead 1 reads D = 0, F = 7, where SEL's first step is about 1.5 τ, so F counts in eighths of a later step and stops at 7, and the main path at D = 0 mixes over the longer step, which leaves the error well below the residual.

REPL2's bias remains. F is one code below floor(gap/(τ/8)) at five of eight leads at tt, seven at ss and four at ff, and two codes below at tt lead 7 and ff leads 3 and 6. The worst errors come from these windows (tt lead 7, ff lead 6) or from one code low with nearly two steps of residual (ss lead 6).

On plain kit SPICE, before the kit cells carried their layout capacitance, the last whole sweeps gave 27.0 ps at tt, 47.2 ps at ss (at 100 MHz) and 20.3 ps at ff, so the worst errors are now 3.8 to 12.5 ps smaller. Most codes and residuals are close to what they were. What moved is the part of each error beyond the residual: before, the error was the residual plus 5 to 10 ps at tt, 15 to 22 ps at ss and 2 to 4 ps at ff, so the main path now lands about 8 to 15 ps later against its replicas' codes. The replica offsets fell by 2.2 to 3.1 ps (from 2.0, 7.6 and 0.9 ps), which explains only part of it, and the rest is not traced. The TDC thresholds at ss are now 32 to 48 ps early (29 to 44 ps before).

### Numerical error

Five leads at tt were run again at a 5 ps largest step, each against a run at 10 ps that differs only in the step: leads 6 and 7 against the run of leads 6 and 7 alone, and leads 0 to 2 (`make fine-sweep CORNER=tt_025C_1v80 LEAD_FROM=0 LEAD_COUNT=3 MAX_STEP=5p`) against the whole sweep, whose first three leads fall in the same windows. Every code is the same at both steps, and every error moves by 0.3 ps or less, all toward late. The calibration figures move by up to 0.5 ps, as in the failure note "Fine bench: time step too coarse for the path delays".

| Figure (ps) | 10 ps step | 5 ps step | Change |
|---|---|---|---|
| fine_min_ps | 387.17 | 386.69 | -0.48 |
| tau_ps | 84.51 | 84.45 | -0.06 |
| replica_offset_ps | -0.51 | -0.94 | -0.43 |
| refbuf_offset_ps | 3.92 | 3.54 | -0.38 |
| lead 6 error (D = 5, F = 2 in both) | -12.17 | -11.94 | +0.23 |
| lead 7 error (D = 6, F = 0 in both) | -20.95 | -20.78 | +0.17 |
| worst_error_ps of leads 6 and 7 | 20.95 | 20.78 | -0.17 |
| lead 0 error (D = 0, F = 2 in both) | -7.74 | -7.44 | +0.30 |
| lead 1 error (D = 0, F = 7 in both) | -15.39 | -15.24 | +0.15 |
| lead 2 error (D = 1, F = 6 in both) | -12.78 | -12.52 | +0.26 |

### Run cost

One ngspice thread each, wall time with one other run of ours and other designers' runs on the machine. The CI rows at tt and ff and the rows of leads 6 and 7 alone ran copies of signoff/estrel.toml with only the name changed, as CI runs it. The CI row at ss is the `make fine-sweep` run with LEAD_FROM=5 and LEAD_COUNT=3, which runs the same deck.

| Run | Corner | Leads | Period (ns) | Wall time (min) | Peak memory (GB) |
|---|---|---|---|---|---|
| whole sweep | tt_025C_1v80 | 0 to 7 | 10 | 23.5 | 1.93 |
| whole sweep | ss_n40C_1v71 | 0 to 7 | 10 | 23.9 | 1.93 |
| whole sweep | ff_125C_1v89 | 0 to 7 | 5 | 15.9 | 1.93 |
| CI | tt_025C_1v80 | 5 to 7 | 10 | 14.4 | 1.93 |
| CI | ss_n40C_1v71 | 5 to 7 | 10 | 14.8 | 1.93 |
| CI | ff_125C_1v89 | 5 to 7 | 5 | 9.9 | 1.93 |
| leads 6 and 7 alone | tt_025C_1v80 | 6 and 7 | 10 | 9.9 | 1.93 |
| leads 6 and 7 alone | ss_n40C_1v71 | 6 and 7 | 10 | 10.4 | 1.93 |
| leads 6 and 7 alone | ff_125C_1v89 | 6 and 7 | 5 | 9.0 | 1.93 |
| 5 ps step | tt_025C_1v80 | 6 and 7 | 10 | 17.0 | 1.93 |
| 5 ps step | tt_025C_1v80 | 0 to 2 | 10 | 24.6 | 1.93 |

CI's bench took 14.4 and 14.8 minutes at tt and ss here, a little under 60% of its 25 minutes, because both corners sweep at 100 MHz. The whole sweep at 100 MHz simulates 198.5 ns. The same sweep on SPARSE 1.3 took 3.7 minutes for the 14 ns calibration run alone at tt and ss, against 2.1 minutes on KLU, and two runs of it on revision 3c12cbf at tt and ss were stopped by the failure in the note "Fine bench: SEL taps unmeasured once kit cells were extracted".
