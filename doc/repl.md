# Replica lines and code generators

Each half has two replica lines that set its fine codes open-loop, as in Hsieh et al., "A 6.7 MHz to 1.24 GHz 0.0318 mm2 Fast-Locking All-Digital DLL Using Phase-Tracing Delay Unit in 90 nm CMOS" (JSSC 2016), Section III-C. Both start from the half's live pick and run it through copies of the main path: SEL, MIX at F = 0, the combiner, DRV with its 50 fF and a copy of REFBUF. The copy's output edge therefore leads the half's `close` edge (ck for the L half, ckb for the H half) by the delay that the main path still has to add. REPL1 measures that gap with a TDC in SEL steps and gives D. REPL2 applies D and resolves the rest in mixer steps with three tunable delay units and gives F.

## Blocks

| Block | Ports | File |
|---|---|---|
| repl1, repl1_h | ret tap0 close q0 .. q7 vbn vbp vdd vss | spice/repl1.sp |
| repl2, repl2_h | pick close d0 d1 d2 f2 f1 f0 tap0 ret vbn vbp vdd vss | spice/repl2.sp |
| repl_path_l, repl_path_h | tap_a tap_b ret close_n edge_n vdd vss | spice/repl1.sp |
| repl_path_lk, repl_path_hk | tap_a tap_b ret close edge vdd vss | spice/repl1.sp |
| repl_ref, repl_ref_core | pin ck ckb vdd vss | spice/repl1.sp |
| sel_repl_a | in d0 d1 d2 tap_a tap0 vbn vbp vdd vss | spice/sel.sp |
| sel_line_a | in d0 d1 d2 tap_a vbn vbp vdd vss | spice/sel.sp |
| mix_f0 | a b out vdd vss | spice/mix.sp |
| drv_fixed | comb_in ck ckdll vdd vss | spice/repl1.sp |
| repl_ckbuf | in out outb vdd vss | spice/repl1.sp |
| repl_inv1, tdc_inv2, repl_nand2_4 | as the kit's inv_1, inv_2 and nand2_4 | spice/repl1.sp, spice/tdc.sp |
| tdc | in_n close_n q0 .. q7 vbn vbp vdd vss | spice/tdc.sp |
| repl2_sar | edge_n close_n f2 f1 f0 vbn vbp vdd vss | spice/repl2.sp |
| tdu4, tdu2, tdu1 | in_o in_r out_o out_r s sb vbn vbp vdd vss | spice/tdu.sp |
| slow_delay | in out vdd vss (parameter size) | spice/tdu.sp |
| bbpd | a b s sb vdd vss | spice/bbpd.sp |

| Leaf cell | Ports | Use |
|---|---|---|
| bbpd_mutex | a b ga gb vdd vss | arbiter: grants the first rising edge, with a filter on each grant |
| tdc_trim | node vss | nfet gate (W = 1.15 µm) on each TDC node from stage 1 on |

In the core, REPL2 of each half drives `tap0` and `ret` of REPL1 of the same half, and only REPL2 takes the live pick. REPL2's `close` is ck for the L half and ckb for the H half, the clock that rises at the half's close. REPL1's `close` is the other one, ckb for the L half and ck for the H half, which falls at the close (see Output timing). `ret` rises a slow delay (about 0.4 ns at tt) after the close and returns both combiner copies, so each replica edge falls at a fixed time after the close whatever the pick does.

q is a raw thermometer word: q(j) is high when the replica edge has passed SEL's tap j + 1 at the close. The core logic removes bubbles and takes D as the position of the first zero. f2 to f0 are the three decisions, F = 4·f2 + 2·f1 + f0.

## Loads

Each REPL2 puts exactly one inv_1 on `close`. Each REPL1 puts its TDC head (an inv_8) and the clock input of its DRV copy on `close`: an inv_1 in the L half, DRV's ck inverter and ck NAND in the H half. Every REFBUF copy drives the load that the real ck and ckb carry in estrel_core:

| Clock | Loads in the core |
|---|---|
| ck | REFBUF's divider and two latches, DRV's ck inverter and ck NAND, the gate_h nand2_4, REPL2's inv_1, REPL1_H's TDC head and its DRV copy's ck inverter and ck NAND |
| ckb | the gate_l nand2_4, REPL2_H's inv_1, REPL1's TDC head and its DRV copy's clock inverter |

An inv_1 stands for each clock pin. `repl_ref_core` holds every load but the two REPL1 heads, and `repl_ref` adds them. The REPL2 paths use `repl_ref` and hang their own inv_1 on the output they compare and a dummy inv_1 on the other. The REPL1 paths use `repl_ref_core`, compare through their own TDC head, and hang the other half's head and the missing clock pins on the copy. This list must follow estrel_core whenever a load is added to ck or ckb. Until this revision the copy carried nand2_2 ring gates where REFBUF has nand2_4, which made the H copy about 11 ps fast at tt.

The copy's buffer is `repl_ckbuf`, fine_ckbuf with a wider first stage (nfet 1.45 µm, pfet 2.5 µm against 1 and 2 µm). REFBUF is driven by the reference pin, which rises from 20% to 80% in 30 ps in the benches, while the copy is driven by the replica's pin, which DRV drives into 50 fF in 79 ps at tt, and the first stage's delay grows with its input's transition time. The wider stage makes up for that at the benches' reference edge (see Results and doc/failures/repl-refbuf-slew.md).

The live pick drives one selector, REPL2's `sel_repl_a`. Its line is `sel`'s line with REPL1's tap-0 tristate where `sel` has the dummy load on its input, so the pick sees the same load as the main selector. REPL2's mixer runs at F = 0, where its B cells are off, so `sel_line_a` has no tap_b bus: the tap_b tristates and their decoder are left out, a fine_load stands for each tristate input, and the tap_b restore stays on an idle bus because its gate loads the pick (leaving it out made the live pick 10 ps faster at tt in a scratch run). Its one extra load is the gate of REPL1's bus restore, against the fired flop's D input on the held pick. Two selector heads on one pick held it at 0.43 V, and an inverter for the combiner return left it 18 ps behind the held pick (doc/failures/repl-live-pick-stuck.md). `sel_repl`, with both buses, remains for the model bench.

The mixer copies run at F = 0, so `mix_f0` has MIX's eight A cells as one instance with m = 8 (always on), its eight B cells likewise (always off) and MIX's restore, with the same loads on a, b and the output. The DRV copies (`drv_fixed`) have their select held, with the retiming flop replaced by an inv_1 for its clock pin.

## TDC

The TDC line is a copy of SEL's line (`fine_split`, two antiphase lines of `ring_inv`, `fine_xc` at every node). Both edges enter falling, the close from its clock and the replica edge from the REFBUF copy's matching output, each straight into an inv_8 (an inv_4 there put close tap 1 about 50 ps later in a standalone TDC deck at tt). The close then drives eight parallel copies of the line head through eight inv_2, because close tap 1 meets eight arbiters, and the replica edge drives its line through one inv_2 with seven dummies beside it. The eight close drivers and the seven dummies are each one instance with m. Replica tap k beats close tap 1 exactly when the gap exceeds the delay from tap 1 to tap k, which is SEL's tap k − 1.

From stage 1 on, every node of both lines carries an arbiter input, a `fine_load` and a `tdc_trim`. The trim is a gate rather than a capacitor so that it follows SEL's gate loads over process and temperature. Its width came from a scratch deck at tt, not kept, that set TDC steps against the SEL step: 82.8, 84.2 and 85.5 ps for 0.6, 0.9 and 1.2 µm against SEL's 85.4 ps, and 86.9 ps with the former 0.8 µm MIM trim.

The grants are retimed by kit flops clocked by the close line's second stage through a `slow_delay` (a unit inverter into a MIM capacitor, size 1.5) and a buf_2. The sample must come after a near tie has resolved and before the replica edge falls, which hands every grant to the close. In a standalone TDC deck at tt (scratch, 1 ps maximum step, not kept) a tie within 0.3 ps of the arbiter's balance point took 190 to 210 ps from close tap 1 to its grant, and the sample now comes 246 ps after close tap 1 there (319 ps at ss and 221 ps at ff, against 321, 431 and 270 ps with the former size 3). Each output carries 5 fF for the route to the core logic and its two pins (dfrtp_1 D and inv_1).

## Output timing

The core logic takes the TDC word at `posclk` of the same half, which the ring half raises one REFBUF NAND and eleven kit buffers after the close. The word must settle at the logic's pins a setup time of the logic's capturing flop (dfrtp_1) before that edge. The two edges start from the same clock, so the word's lead on `posclk` does not depend on the reference.

Each REPL1 takes the clock that falls at its half's close, ckb for the L half and ck for the H half, straight into its TDC head. The ring gates close on the same edges (gate_l is a NAND of ckb, gate_h of ck). Before this, each TDC took the clock that rises at its close through an inv_1. That put the L half's close one NAND ahead of its gate, and the H half's one REFBUF inverter behind ck, only about 30 ps ahead of its gate, so the H word came about 0.1 ns later against its `posclk` than the L word (failure note "REPL1: TDC word settled after posclk").

The whole-DLL loop at tt shows where the time goes. The run is a scratch copy of the loop bench through `signoff sim` (not kept), stopped at 55 and 70 ns, with estrel_core's REPL1 instances on the clocks named above, schematic with the logic as RTL. Times are in ps after the TDC's close edge at 50%, over the windows from 27 to 70 ns (27 to 55 ns before the change), and the word is the latest change of any bit at the logic's pins in the windows where it changed:

| Point | H, before | L, before | H, now | L, now |
|---|---|---|---|---|
| TDC close edge | ckb rises | ck rises | ck falls | ckb falls |
| ring gate rises | 32 | 108 | 90 to 93 | 89 to 92 |
| head input, inv_1 out | 63 | 50 | | |
| head, inv_4 or inv_8 out | 183 | 155 | 74 to 76 | 73 to 76 |
| line head (ca0) | 264 | 236 | 139 to 142 | 139 to 142 |
| close tap 1 (ca1) | 395 | 366 | 269 to 272 | 266 to 272 |
| sample clock | 729 | 702 | 518 to 530 | 523 to 538 |
| word settled | 934 | 895 | 732 to 762 | 745 to 769 |
| posclk | 871 to 903 | 958 to 982 | 924 to 957 | 934 to 968 |
| word's lead on posclk | -50 | 77 | 182 to 214 | 166 to 218 |

The word's lead comes from four changes: the close taken without the inv_1 (and, in the H half, without REFBUF's inverter), an inv_8 for the head's first stage, the sample 75 ps sooner after close tap 1, and 5 fF of route and pin load on each output, which costs about 35 ps of flop delay.

The same loop copy at each corner (schematic, 70 ns, one run each) gives the lead of the word on `posclk` in the windows where the word changed. The requirement is the setup of dfrtp_1 (setup_rising of D, worst of the rising and falling tables) in the kit's Liberty corner that the core logic's timing uses, at an ideal clock (0.01 ns) and the slowest 20 to 80% transition of the word seen in the run:

| Corner (Liberty) | Word transition | Setup | H lead | L lead | Least margin |
|---|---|---|---|---|---|
| tt_025C_1v80 (tt_025C_1v80) | 102 ps | 149 ps | 182 to 214 ps (4 windows) | 166 to 218 ps (5 windows) | 17 ps |
| ss_n40C_1v71 (ss_n40C_1v60) | 168 ps | 441 ps | 228 ps (1 window) | 270 to 317 ps (2 windows) | -213 ps |
| ss_n40C_1v71 (ss_n40C_1v76) | 168 ps | 308 ps | as above | as above | -80 ps |
| ff_125C_1v89 (ff_100C_1v95) | 84 ps | 81 ps | 170 to 189 ps (2 windows) | no change in the run | 89 ps (H) |

At ff the L word did not change in the run. Its sample came 0.34 to 0.36 ns before `posclk_l`, and with the H flops' 0.18 ns from sample to word that is an estimated lead of about 0.17 ns. tt and ff meet the setup, and ss misses it (Open points). The word settles 0.21 to 0.24 ns after the sample at tt, 0.30 to 0.37 ns at ss and 0.17 to 0.18 ns at ff, and the sample comes 0.25 to 0.27, 0.32 to 0.34 and 0.22 to 0.23 ns after close tap 1.

Lock rises 7.2 cycles after the enabling edge at tt (57.36 ns, against 62.34 ns and 8.2 cycles in the loop note's run), where the H half's first D window now reads its own word and d_repl_h moves one reference cycle sooner (40.41 ns against 45.41 ns). At ss it rises at 58.39 ns (7.4 cycles) as before. At ff it rises at 61.98 ns (8.1 cycles) as before, although the H word leads `posclk_h` by 170 ps in the window that moves d_repl_h, so the late lock at ff has another cause, not traced. In the fine bench the replica offsets moved by less than 1 ps and the TDC thresholds by less than 2 ps at tt and ff (Results).

## REPL2

The replica edge and the close start two paths through three tunable delay units. Each unit path is a kit buffer into the head of SEL with taps 1 and 2 on its buses, followed by MIX's own cells at code 0 or code U. Taps 0 and 1 would give SEL's first step, which is about half as long again as the others.

- Unit 1 (U = 4) always delays the replica path by four steps. Its detector tells whether the residual exceeds four steps, which is f2.
- With the decision before it high the next unit adds its U steps to the replica path, with it low to the close path. Units 2 (U = 2) and 3 (U = 1) give f1 and f0.
- A residual below zero gives F = 0 and one above seven steps gives F = 7.

Each detector buffers both inputs with a buf_2, because an arbiter fed two slow mixer edges a few ps apart stayed near mid-supply for over 250 ps. Each decision is retimed by a kit flop a `slow_delay` (6 µm) after its own close-path edge, and units 2 and 3 follow the flop, not the detector: a unit's mixer enables are the flop's output (f2 or f1) and its complement from a kit inv_1. The `slow_delay` ahead of units 2 and 3 (5.25 µm, 5 µm before) lets that flop sample and its output and complement settle before the unit's buses fall, except with large residuals or a slow flop, where they settle a little late (below).

The stored code is therefore, by construction, the code the units followed. A detector that is still near mid-supply when its flop samples can resolve either way afterwards without reaching a unit, so a near tie costs at most about one code, whichever way the flop falls: with a residual of four steps and f2 = 0, units 2 and 3 resolve three more and F = 3, with f2 = 1 they resolve the rest from 4. Before this revision the units followed the detector directly, and a tie that the flop took as 0 but that resolved toward the replica before unit 2's buses fell returned F = 0 for a gap of four steps (doc/failures/repl-sar-bench-codes.md). The flop's output must settle before the next unit's replica-path bus falls, which comes early by the residual that the replica path carries. In a standalone copy at tt (tests/cases/sar_ties.py, 10 ps step) the flop's output and complement had reached 90% of their swing 84 ps before that bus reached 80% of the supply when f2 fell, 24 ps before it when f2 rose with the replica path 24 ps ahead, 5 and 22 ps after it with the replica path 52 and 69 ps ahead (gaps of 8.7 and 10.4 steps, where every decision is 1 anyway), and 46 ps after it in the window where the flop sampled a detector that was still resolving. Unit 2 then added 19.8 to 20.6 ps to the replica path against 21.0 to 21.3 ps in the other windows, so a late enable costs the unit about 1 ps, far less than a code. Clocking the flops earlier to gain margin costs accuracy instead: an arbiter that has not resolved reads 0, and with the sample at 5.5 µm instead of 6 the first detector's switching point moved from a skew of 3.1 ps to more than 5.3 ps at tt.

MIX's weak restore is too slow for three units in series, so each unit output is also cleared by a two-nfet stack that conducts once both of the unit's inputs have fallen (doc/failures/repl-sar-restore.md).

### Check of the held decisions

A standalone copy of repl2_sar as built (tests/cases/sar_ties.py writes the decks: the replica edge and the close each through 50 Ω, fine_ckbuf and the replica's inv_1 as in REPL2, one window every 5 ns at tt and ff and 10 ns at ss, 10 ps maximum step, schematic) was swept in small steps of the gap across each switching point that steers a unit. The side a unit followed is read from the sign of the change it made to the skew between its two outputs, and compared with the stored f2 and f1.

| Corner, deck | Windows | Stored code equal to the units' decisions | Switching points crossed (skew at the detector's inputs) |
|---|---|---|---|
| tt, held decisions | 67, gaps 42.3 to 44.4, 25.4 to 27.4 and 64.3 to 66.4 ps in 0.1 ps steps, and four at 30 to 110 ps | 67 | first detector 3.0 to 3.1 ps (F 3 to 4), second with f2 = 0 2.2 to 2.3 ps (F 1 to 2), second with f2 = 1 3.5 to 3.6 ps (F 5 to 6) |
| tt, previous revision's repl2_sar (same gaps, --sar, --no-margins) | 67 | 31 | in 36 windows a unit followed another decision than the one stored: F = 0 where unit 2 had followed f2 = 1 (gaps 42.4 to 43.9 ps), F = 0 where unit 3 had followed f1 = 1 (25.3 to 26.5 ps) and F = 4 where unit 3 had followed f1 = 1 (64.5 to 65.4 ps) |
| ss, held decisions | 53, gaps 63 to 69 (0.25 ps steps), 41.5 to 44.5 and 100 to 102.5 ps, and four at 45 to 170 ps | 53 | first detector 4.3 to 4.5 ps (F 3 to 4), second with f2 = 0 2.9 to 3.0 ps (F 1 to 2) |
| ff, held decisions | 39, gaps 32.5 to 34.9 (0.2 ps steps), 20.8 to 22.8 and 47.5 to 49.5 ps, and four at 22 to 82 ps | 39 | none: at ff the first detector still read 0 at a skew of 4.6 ps and the second at 4.0 ps |

The previous revision's copy thus shows the bench's fault on its own: over a band of 1.4 ps of gap around four steps it stored F = 0 while unit 2 had followed f2 = 1, as in the bench's lead 5. With the held decisions every window agrees and F steps by one code at each switching point. The clearing moved with the longer waits: units 2 and 3 now clear 3.84 and 4.79 ns after the close at tt (3.80 and 4.71 ns before), and 1.92 and 3.38 ns after the close falls at ss (1.84 and 3.24 ns before; four windows each in scratch copies of the same deck).

## Size

Each kit MOSFET instance costs the loop deck about 0.7 MB, whatever its size, so the replicas are counted in MOSFET instances on the expanded netlists, kit cells included. An instance with m counts once, because ngspice multiplies its devices instead of copying them. Lines with a trailing `$` comment are counted too.

| Subcircuit | Before | Now | Change |
|---|---|---|---|
| repl1, repl1_h | 916, 918 | 746, 748 | TDC, path |
| repl2, repl2_h | 1,110, 1,112 | 935, 937 | selector, path |
| tdc | 721 | 669 | eight close drivers and seven dummies as two instances with m |
| repl_path_l, repl_path_h | 193, 195 | 75, 77 | mix_f0 (82 to 6), drv_fixed (42 to 16), REFBUF copy |
| repl_ref | 38 | 22 | five pin loads as one instance; ring gates now nand2_4 (as REFBUF), each one finger with m = 4 |
| REPL2 selector | 261 (sel_repl) | 204 (sel_repl_a) | no tap_b decoder, fine_loads for the tap_b tristates |
| repl2_sar | 645 | 645 | |
| Four lines | 4,056 | 3,366 | -690 |

The held decisions (this revision) add an inv_1 for each of f2 and f1, four MOSFETs a SAR: repl2_sar now counts 649 and repl2 and repl2_h 939 and 941.

The project's counting script, which takes a trailing comment's last word for the cell, reads 3,932 before and 3,242 now, also 690 fewer. The kit cells merged with m are written out as the kit's own netlists with m on each device (`repl_inv1`, `tdc_inv2`, `repl_nand2_4`): in a scratch deck an m on a kit inv_2 multiplied its nfets but not its hvt pfets, because ngspice only applies an instance m to a device type that carries m on some instance line of the deck. The TDC (669 each) and the SAR (645 each, 649 with the held decisions) are now the largest parts. Their flops (eight and three dfxtp_1 of 24 MOSFETs) and the TDC's ten dummy arbiters a line are the next places to save.

These counts precede the output-timing change (see Output timing), which adds 132 MOSFET instances to the four lines by a hand count: 16 for the inv_8 heads of each TDC, an inv_8 for each REPL1 head on every other REFBUF copy, and a second DRV NAND on every copy.

Before and after the change, scratch copies of the fine bench's calibration window at tt with a 5 ps maximum step (schematic) gave:

| Figure (ps) | Before | After |
|---|---|---|
| REPL1 delay, live pick to REFBUF copy output | 502.73 | 502.65 |
| REPL2 delay, same (D = 0) | 506.30 | 506.39 |
| REPL2 pin | 385.43 | 385.54 |
| path_offset_ps | -4.34 | -4.40 |
| refbuf_offset_ps | 22.32 | 22.04 |
| pick_skew_ps | 3.53 | 3.53 |
| TDC thresholds, taps 1 to 8 (tdc_late_*) | -4.66 to -1.25 | -4.21 to 0.13 |
| REPL2 unit 1 output, from the live pick | 1175.88 | 1177.08 |

No delay moved by more than 1.4 ps (the TDC threshold at tap 8, partly the main SEL's step, which moved by 0.13 ps a tap). These runs are of the design before the REFBUF copy's buffer and ring gates were changed (see Loads).

## Results

bench/fine.sp runs REPL1 and REPL2 of the L half with the main path (doc/fine.md). It prints the replica figures per corner from its calibration window, where both picks fire together with the codes held at zero:

| Figure | Meaning |
|---|---|
| path_offset_ps | replica pick-to-pin delay minus the main pick-to-ckdll delay |
| refbuf_offset_ps | REFBUF copy delay (pin to edge) minus REFBUF's (ckref to ck) |
| pick_skew_ps | live pick minus held pick at 50%, from identical drivers |
| replica_offset_ps | path_offset + refbuf_offset |
| tdc_late_min_ps, tdc_late_max_ps | TDC threshold minus SEL's tap delay, taps 1 to 8; positive is late |
| tdc_sample_ps, repl1_fall_ps | TDC sample and REPL1 edge fall after the close |
| sar_done_ps | REPL2's last sample after the close |
| sar_margin_ps | first decision's sample to the fall of that detector's replica input |
| sar_residual_min_ps, max | gap at REPL2 minus F·τ/8 over the sweep; [0, τ/8) is ideal |

The two changes of this revision were each run in the `fine` bench without the other. The merged revision's fine runs are summed up in doc/fine.md (worst error 27.0, 47.2 and 20.3 ps at tt, ss and ff); its figures per window are not tabled here.

With REPL2's units steered by the held decisions, before the REPL1 output-timing change:

Schematic, the `fine` bench on this revision (bench/fine.sp with a 10 ps maximum step, run from a scratch configuration in build/ with signoff/estrel.toml's cells less three kit cells that the bench does not use), L half. Before the held decisions sar_done_ps was 2831, 4658 and 2202 ps and the residuals 8.5 to 48.4, 14.4 to 39.9 and 12.7 to 35.4 ps; the replica and TDC figures moved by 0.9 ps or less (the largest, tdc_late_min_ps at ss, from -43.8 ps).

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| replica_offset_ps | 2.0 | 7.6 | 0.9 |
| path_offset_ps | -4.7 | -7.3 | -2.5 |
| refbuf_offset_ps | 6.7 | 15.0 | 3.4 |
| pick_skew_ps | 3.6 | 7.6 | 3.4 |
| tdc_late_min_ps, max | -3.2, 1.0 | -42.9, -29.3 | 5.2, 17.5 |
| tdc_sample_ps / repl1_fall_ps | 682 / 985 | 943 / 1567 | 566 / 812 |
| sar_done_ps | 2878 | 4725 | 2236 |
| sar_margin_ps | 1169 | 1180 | 1134 |
| sar_residual_min_ps, max | 7.1, 30.7 | 14.6, 40.0 | 10.8, 24.2 |

With the REPL1 output-timing change, before the held decisions:

Schematic, `signoff sim` of the `fine` bench (bench/fine.sp with a 10 ps maximum step), L half. The tt and ff columns are from this revision, with the figures of the revision before the REPL1 output-timing change in parentheses. The ss column is from that earlier revision and was not rerun.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| replica_offset_ps | 1.3 (1.7) | 7.6 | 0.3 (0.9) |
| path_offset_ps | -4.7 (-4.7) | -7.3 | -2.5 (-2.5) |
| refbuf_offset_ps | 6.1 (6.5) | 15.0 | 2.7 (3.4) |
| pick_skew_ps | 3.6 (3.6) | 7.6 | 3.4 (3.4) |
| tdc_late_min_ps, max | -4.4, -0.1 (-2.8, 1.6) | -43.8, -29.3 | 4.8, 17.1 (5.2, 17.5) |
| tdc_sample_ps / repl1_fall_ps | 563 / 1007 (681 / 985) | 943 / 1567 | 476 / 831 (566 / 812) |
| sar_done_ps | 2841 (2831) | 4658 | 2209 (2202) |
| sar_margin_ps | 1189 (1169) | 1180 | 1152 (1134) |
| sar_residual_min_ps, max | 6.7, 30.7 (8.5, 48.4) | 14.4, 39.9 | 11.6, 36.1 (12.7, 35.4) |

The fine bench has no H path of its own. A scratch copy of its calibration window with the H half added (the H picks, SEL and MIX clearing the combiner, repl1_h and repl2_h on ckb) gave for the H half, 10 ps step:

| H half | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| replica offset (ps) | -0.4 | -3.2 | 1.4 |
| path offset (ps) | -4.8 | -7.4 | -2.5 |
| REFBUF copy offset (ps) | 4.4 | 4.2 | 3.9 |
| pick skew (ps) | 3.6 | 7.6 | 3.4 |

Its L half agreed with the table above within 0.2 ps.

What these show:

- The L replica offset fell from 18 ps (tt, same 10 ps step, scratch) to 2.0 ps at tt and 0.9 ps at ff, and the H offset lies within 3.2 ps at every corner. At ss the L offset is 7.6 ps: the wider first stage of the REFBUF copy makes up for the slower pin edge by a sizing, which tracks the corners only roughly (doc/failures/repl-refbuf-slew.md).
- The live and held picks agree within 4 ps at tt and ff and 8 ps at ss.
- The TDC thresholds sit within 3 ps of SEL's taps at tt. At ss every one is 29 to 44 ps early and at ff 5 to 18 ps late, nearly the same at every tap, so the error is an offset between the replica and close heads rather than the TDC step. It has not been traced.
- REPL2's last sample comes 2.88 ns after the close at tt, 4.73 ns at ss and 2.24 ns at ff (47, 67 and 34 ps later than before the held decisions, from the longer waits), and f0 settles one flop delay after that: 3.06 to 3.12 ns after the close at tt in the standalone copy, and from the bench's last sample plus the flop's delay in the standalone copies (0.29 to 0.36 ns at ss, 0.17 to 0.19 ns at ff) about 5.0 to 5.1 ns at ss and 2.4 ns at ff, against about 4.95 to 5.02 ns and 2.4 ns before. At ss this is longer than the high phase at 200 MHz, so the fine bench's sweep runs at 100 MHz there. The first decision is read more than 1.1 ns before the replica's fall reaches its detector at every corner.
- The SAR residual should lie in [0, τ/8), which is 10.6 ps at tt. With the held decisions it is 7.1 to 30.7 ps at tt (the 30.7 ps at D = 0, F = 7, where F runs out), 14.6 to 40.0 ps at ss and 10.8 to 24.2 ps at ff: F is one code low at most leads and two low at three leads at ff. Before, two windows at tt came out F = 0 with residuals of 32 and 48 ps (four at ff). The earlier standalone checks that follow were made before the held decisions. A standalone copy of repl2_sar driven by two edges 9 ns apart (scratch, tt, 10 ps step) added 40.0, 18.4 and 7.6 ps in its three units for four, two and one steps, the same on either path within 0.8 ps, from which we estimate thresholds within 6 ps of their places. With the edges 5 ns apart, as in the bench at tt, the same copy swept from −16 to 96 ps in 4 ps steps gave F equal to floor(gap/(τ/8)) at 21 of the 29 gaps, one code below at 7 and two below at one (64 ps gave 4), and never F = 0 above 16 ps. Unit 2 then added 16.2 ps on the R path and 21.1 ps on the O path, so the units also carry some memory of the window before.
- Each figure above comes from one calibration window, so it holds for that edge only. The whole-path result is the fine bench's worst error in doc/fine.md.

## Open points

- The REFBUF copy's wider first stage holds the replica offsets near zero only for the benches' reference edge (50 Ω, 50 ps ramp), and leaves 7.6 ps at ss (doc/failures/repl-refbuf-slew.md).
- REPL2's three units, their waits and the retiming take 2.9 ns after the close at tt and 4.7 ns at ss to the last sample, and f0 settles one flop delay (0.17 to 0.36 ns) later, longer than the half period at 200 MHz at ss. The bank's strobe must come after that.
- In the fine bench REPL2 returns F one code below floor(gap/(τ/8)) at most leads, and two below at three leads at ff. The near ties that returned F = 0 are gone (doc/failures/repl-sar-bench-codes.md), so this is a bias of the thresholds. Each detector reads an unresolved arbiter as 0, the first detector sees the replica path about 1.8 ps late at tt, and the unit steps are short. The switching point of the first detector lies at a skew of 3.0 to 3.1 ps at its inputs at tt, 4.3 to 4.5 ps at ss and above 4.6 ps at ff, where τ/8 is 7.9 ps (standalone copies). Sampling later would lower it and lengthen REPL2 by the same time.
- The TDC thresholds are 29 to 44 ps early at ss and 5 to 18 ps late at ff.
- At ss the TDC word settles 0.23 to 0.32 ns before `posclk`, against a setup of 0.44 ns for dfrtp_1 in the kit's ss_n40C_1v60 Liberty corner, which the core logic's timing uses for this corner (0.31 ns at ss_n40C_1v76). Nothing left inside REPL1 gains that much: the close path, the tie's resolution and the flop take about 1.05 ns there against 1.29 to 1.37 ns to `posclk`. The core logic could take the word on a later clock.
- estrel_core must connect REPL1 to ckb and REPL1_H to ck. The REFBUF loads in the ring bench (92 fF on ck, 50 fF on ckb) are about 26 fF and 18 fF short of the new loads.
- The unit steps come from SEL's second step and MIX's lowest codes, where the mixer's first step is short: the units added 3.8, 1.7 and 0.7 mixer steps of τ/8 for four, two and one at tt.
- The mixer copies in the units and in the replica paths follow MIX's cells but not changes to MIX's structure in spice/mix.sp.
