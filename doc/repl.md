# Replica lines and code generators

Each half has two replica lines that set its fine codes open-loop, as in Hsieh et al., "A 6.7 MHz to 1.24 GHz 0.0318 mm2 Fast-Locking All-Digital DLL Using Phase-Tracing Delay Unit in 90 nm CMOS" (JSSC 2016), Section III-C. Both start from the half's live pick and run it through copies of the main path: SEL, MIX at F = 0, the combiner, DRV with its 50 fF and a copy of REFBUF. The copy's output edge therefore leads the half's `close` edge (ck for the L half, ckb for the H half) by the delay that the main path still has to add. REPL1 measures that gap with a TDC in SEL steps and gives D. REPL2 applies D and resolves the rest in mixer steps with three tunable delay units and gives F.

## Blocks

| Block | Ports | File |
|---|---|---|
| repl1, repl1_h | ret tap0 close q0 .. q7 vbn vbp vdd vss | spice/repl1.sp |
| repl2, repl2_h | pick close d0 d1 d2 f2 f1 f0 tap0 ret vbn vbp vdd vss | spice/repl2.sp |
| repl_path_l, repl_path_h | tap_a tap_b ret close_n edge_n vdd vss | spice/repl1.sp |
| repl_ref | pin ck ckb vdd vss | spice/repl1.sp |
| sel_repl | in d0 d1 d2 tap_a tap_b tap0 vbn vbp vdd vss | spice/sel.sp |
| tdc | in_n close_n q0 .. q7 vbn vbp vdd vss | spice/tdc.sp |
| repl2_sar | edge_n close_n f2 f1 f0 vbn vbp vdd vss | spice/repl2.sp |
| tdu4, tdu2, tdu1 | in_o in_r out_o out_r s sb vbn vbp vdd vss | spice/tdu.sp |
| slow_delay | in out vdd vss (parameter size) | spice/tdu.sp |
| bbpd | a b s sb vdd vss | spice/bbpd.sp |

| Leaf cell | Ports | Use |
|---|---|---|
| bbpd_mutex | a b ga gb vdd vss | arbiter: grants the first rising edge, with a filter on each grant |
| tdc_trim | node vss | nfet gate (W = 1.15 µm) on each TDC node from stage 1 on |

In the core, REPL2 of each half drives `tap0` and `ret` of REPL1 of the same half, and only REPL2 takes the live pick. REPL1's and REPL2's `close` is ck for the L half and ckb for the H half. `ret` rises a slow delay (about 0.4 ns at tt) after the close and returns both combiner copies, so each replica edge falls at a fixed time after the close whatever the pick does.

q is a raw thermometer word: q(j) is high when the replica edge has passed SEL's tap j + 1 at the close. The core logic removes bubbles and takes D as the position of the first zero. f2 to f0 are the three decisions, F = 4·f2 + 2·f1 + f0.

## Loads

Each replica puts exactly one inv_1 on `close`, and its REFBUF copy (`repl_ref`) drives the load that the real ck and ckb carry in estrel_core: REFBUF's own divider, latch and gate inputs (an inv_1 stands for each clock pin), DRV's ck input, and one inv_1 for each replica on that clock. The replica's own inv_1 hangs on the output it compares, and a dummy inv_1 on the other. This list must follow estrel_core whenever a load is added to ck or ckb.

The live pick drives one selector, REPL2's `sel_repl`, which is `sel` with REPL1's tap-0 tristate where `sel` has the dummy load on its input, so its line is loaded exactly as the main selector's. Its one extra load is the gate of REPL1's bus restore, against the fired flop's D input on the held pick. Two selector heads on one pick held it at 0.43 V, and an inverter for the combiner return left it 18 ps behind the held pick (doc/failures/repl-live-pick-stuck.md).

## TDC

The TDC line is a copy of SEL's line (`fine_split`, two antiphase lines of `ring_inv`, `fine_xc` at every node). Both edges enter through the replica's inv_1 and an inv_4. The close then drives eight parallel copies of the line head through eight inv_2, because close tap 1 meets eight arbiters, and the replica edge drives its line through one inv_2 with seven dummies beside it. Replica tap k beats close tap 1 exactly when the gap exceeds the delay from tap 1 to tap k, which is SEL's tap k − 1.

From stage 1 on, every node of both lines carries an arbiter input, a `fine_load` and a `tdc_trim`. The trim is a gate rather than a capacitor so that it follows SEL's gate loads over process and temperature. Its width came from a scratch deck at tt, not kept, that set TDC steps against the SEL step: 82.8, 84.2 and 85.5 ps for 0.6, 0.9 and 1.2 µm against SEL's 85.4 ps, and 86.9 ps with the former 0.8 µm MIM trim.

The grants are retimed by kit flops clocked by the close line's second stage through a `slow_delay` (a unit inverter into a MIM capacitor) and a buf_2. The sample must come after a near tie has resolved and before the replica edge falls, which hands every grant to the close.

## REPL2

The replica edge and the close start two paths through three tunable delay units. Each unit path is a kit buffer into the head of SEL with taps 1 and 2 on its buses, followed by MIX's own cells at code 0 or code U. Taps 0 and 1 would give SEL's first step, which is about half as long again as the others.

- Unit 1 (U = 4) always delays the replica path by four steps. Its detector tells whether the residual exceeds four steps, which is f2.
- With s high the next unit adds its U steps to the replica path, with s low to the close path. Units 2 (U = 2) and 3 (U = 1) give f1 and f0.
- A residual below zero gives F = 0 and one above seven steps gives F = 7.

Each detector buffers both inputs with a buf_2, because an arbiter fed two slow mixer edges a few ps apart stayed near mid-supply for over 250 ps. A `slow_delay` ahead of units 2 and 3 lets the detector settle before the unit's buses fall, and each decision is retimed a `slow_delay` after its own close-path edge. MIX's weak restore is too slow for three units in series, so each unit output is also cleared by a two-nfet stack that conducts once both of the unit's inputs have fallen (doc/failures/repl-sar-restore.md).

## Size

Counted on the expanded netlists (every MOSFET instance, kit cells included, m not multiplied): the four replica lines held 4,524 MOSFETs and now hold 3,942 (repl1 915, repl1_h 917, repl2 1,054, repl2_h 1,056), so the loop deck drops from 9,502 to about 8,920. The savings are REPL1's own selector (shared with REPL2), the REFBUF copies' divider, latches and gates (replaced by their input loads), the 12- and 14-inverter retiming chains, and the mixer copies in the units, whose parallel cells are now single instances with m. The fixes added back the TDC's gate trims (one nfet a node), the detectors' input buffers, a third stage in each unit front and the units' clear stacks. The TDC (720 each) is now the largest part, and its ten dummy arbiters a line are the next place to save.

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

Schematic, `signoff sim` of the `fine` bench on this revision (bench/fine.sp), L half:

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| replica_offset_ps | 26.7 | 35.2 | 22.1 |
| path_offset_ps | -3.2 | -6.6 | -1.1 |
| refbuf_offset_ps | 29.8 | 41.8 | 23.2 |
| pick_skew_ps | 2.9 | 8.6 | 2.7 |
| tdc_late_min_ps, max | -2.3, 6.9 | -45.1, -26.8 | -0.6, 10.2 |
| tdc_sample_ps / repl1_fall_ps | 704 / 1003 | 957 / 1585 | 577 / 826 |
| sar_done_ps | 2834 | 4619 | 2221 |
| sar_margin_ps | 1182 | 1203 | 1155 |
| sar_residual_min_ps, max | 5.0, 35.0 | 12.6, 33.5 | 9.0, 30.2 |

What these show:

- The replicas read the path 22 to 35 ps longer than it is, almost all of it in the REFBUF copy. Its input is the replica's pin, which DRV drives into 50 fF and which rises from 20% to 80% in 79 ps at tt, against 30 ps at the reference pin. With the codes set by the replicas, the output lands early by about that much at every lead. A scratch run at tt with a 120 ps reference edge gave a copy offset of −3.8 ps (doc/failures/repl-refbuf-slew.md).
- The live and held picks now agree within 3 ps at tt and ff and 9 ps at ss.
- At tt and ff every TDC threshold lies within 10 ps of SEL's own tap. At ss all of them are 27 to 45 ps early, so D is one high just below each tap. The same slow replica edge is the likely cause: the replica's inv_1 crosses its threshold earlier on a slow edge than on ck's.
- REPL2 finishes 2.8 ns after the close at tt and 4.6 ns at ss. At ss this is longer than the high phase at 200 MHz, so the fine bench's sweep runs at 100 MHz there. The first decision is read more than 1.1 ns before the replica's fall reaches its detector at every corner.
- The SAR residual should lie in [0, τ/8). It reaches 35 ps (three to four mixer steps): in some windows F comes out 0 where the residual is two to four steps, which was not traced before this revision closed.
- Each figure above comes from one calibration window, so it holds for that edge only. The whole-path result is the fine bench's worst error in doc/fine.md.

## Open points

- The REFBUF copy is slower than REFBUF because the replica's pin edge (DRV into 50 fF) is slower than the reference's, and the main output lands early by that much (doc/failures/repl-refbuf-slew.md).
- REPL2's three units, their waits and the retiming take 2.8 ns after the close at tt and 4.6 ns at ss, longer than the half period at 200 MHz at ss. The bank's strobe must come after that.
- In some windows REPL2 returns F two to four codes below the residual. One tt window traced before the last changes showed a detector deciding after its unit's buses had started to fall; the windows that remain have not been traced.
- The TDC thresholds at ss are 27 to 45 ps early.
- The unit steps come from SEL's second step, which is a few percent shorter than the mean step at tt. It has not been checked at the other corners.
- The mixer copies in the units follow MIX's cells but not changes to MIX's structure in spice/mix.sp.
