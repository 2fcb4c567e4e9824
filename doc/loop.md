# The closed loop on transistors

bench/loop.sp holds the whole DLL at 200 MHz and 50% duty. The DLL is its own top-level netlist (spice/estrel.sp): the analog core (spice/estrel_core.sp with REFBUF, BIAS, both ring halves, the strobe lines, the main SEL and MIX of each half, the replica lines with their TDC and tunable delay units, COMB and DRV), the kit buffers that carry the logic's outputs into the core, and the lock and ref_fault pins (spice/lock_pin.sp). The reference comes from a 50 Ω source with 50 ps edges and a 20 fF pad load, and ckdll drives 50 fF.

The logic runs as RTL in one Icarus process under ngspice's d_cosim: CTRL, a scripted register host that writes en with mode track on the first clk_half edge that CTRL accepts (the third after reset), and both halves' core logic. Each group of logic outputs leaves through an XSPICE digital buffer whose delay is the latest clock-to-output time that STA gives for that group at the run's corner (flow/core/cosim_delay.txt), and tests/test_loop_delays.py holds the deck's delays equal to that table.

## Start state and solver

- The run uses KLU, which costs about 2.65 times less a time point than the default solver. KLU cannot find the operating point once d_cosim is in the deck, so the run starts from `uic`: the core supply charged, BIAS at its operating point of the corner (taken from a bias-only operating point at tt, ss and ff and typed into the deck), every other node at 0 V, and reset held.
- BIAS alone takes 25 to 60 ns to start with every starved stage on it, which is why it is preset. A first try that ramped the supply left vbp thrown above the rail through its decoupling capacitor and BIAS off, so no ring ran (doc/failures/loop-bias-preset.md).
- The drain of every starving pfet starts at the supply as well (build/loop_ic.sp, written by bench/loop_ic.py from the netlists). From 0 V those drains kicked vbp up by 130 mV, and BIAS took over 100 ns to work it off, so codes measured during acquisition no longer fitted the main path a few cycles later (doc/failures/loop-bias-kick.md). vbp now stays within 5 mV of its operating point.
- trtol stays at 7 (`.options xtrtol=7`), only the measured nets are saved, and the largest step is 100 ps. The fine bench has shown path delays up to 22 ps long at a 50 ps largest step, so the loop's edge offsets carry a numerical error, which is measured against a finer run below (Numerical error and run time).
- Device bypass is on (`.options bypass=1`): a MOSFET whose terminals have moved less than the tolerances since its last evaluation keeps that evaluation, and most of the deck is idle at any time point. On the revision before REPL2's held decisions it cut the tt run from 1,002 to 619 s. A 45 ns copy of the deck with and without it gave the same ckdll edges within 1.3 ps in bypass mode. The same full run moved the rising edges after lock from -16..-51 ps to -6..-29 ps, because some of REPL2's decisions then lay near a tie and fell either way with the numerics. The held decisions of REPL2 (doc/repl.md) end that failure mode, and the edges of this revision lie within 40 ps at tt either way, and the runs below show that the largest step matters more than bypass. Tighter tolerances alone (vntol 1e-3, abstol 1e-9) saved only 6%, so they were not kept.
- d_cosim's output delay is 120 ps, longer than the largest step. With the earlier 10 ps, an output that came early in a step made d_cosim cut the step short, and when the solver then rejected it the logic was sent back in time ("time reversal" errors that void a run in signoff, doc/failures/loop-cosim-time-reversal.md). The digital buffers carry the rest of each group's STA clock-to-output time.
- The logic output groups take their latest clock-to-output time from flow/core/cosim_delay.txt, and tests/test_loop_delays.py holds the deck to it.

## Runs before the layout capacitance

These runs are from the revision before the kit cells were simulated on their extracted layout capacitance, and are kept for comparison. One 103 ns run at each corner through `signoff sim`, three side by side with the ring bench beside them, each on one thread. The DLL netlist holds about 7,600 MOSFET instances, and the deck 41,243 equations. Each run took 12.6 to 13.3 minutes and 5.3 GB, within the 25 minutes and 6 GB that a run may use. The tt deck alone on the machine took 9.5 minutes on the revision before the REPL1 change (571 s). doc/plots/loop_lock.png shows the edge offsets of the three runs and where lock rises (doc/plots/loop_lock.py writes it from the runs' waveform files, which are not committed).

| | tt | ss | ff |
|---|---|---|---|
| Enabling clk_half edge | 21.33 ns | 21.46 ns | 21.29 ns |
| run rises | 22.11 ns | 22.99 ns | 21.84 ns |
| valid_l, valid_h | 48.63, 51.04 ns | 50.32, 52.67 ns | 53.04, 50.46 ns |
| bypass falls | 52.31 ns | 53.35 ns | 56.94 ns |
| lock rises, cycles after the enabling edge | 57.33 ns, 7.2 | 58.44 ns, 7.4 | 62.00 ns, 8.1 |
| Rising edges after lock | -13 to +19 ps | -40 to -5 ps | -1 to +16 ps |
| Falling edges after lock | +3 to +18 ps | -27 to +22 ps | -6 to +23 ps |
| lock_cycles (the loop's count) | 8 | 17 | 9 |
| phase_error_ps | 10.0 | 24.8 | 7.7 |
| runt_pulses | 2 | 2 | 0 |
| power_mw | 12.4 | 10.1 | 16.9 |
| Run time | 755 s | 766 s | 795 s |

- lock_tt is met: at tt lock rises 7.2 cycles after the enabling edge and every edge after it lies within 19 ps.
- The enabling write raises `run` 0.6 to 1.5 ns after its clk_half edge, and neither half re-acquires. Before CTRL blanked the rings' flags after an idle enable, the overflow latch that a ring powers up with made CTRL acquire a second time, 20 ns later (doc/failures/ctrl-stale-overflow-enable.md).
- Each half loads its set in three windows after it takes `acquire` at tt and ss. Before REPL1 compared on the clock that falls at its close, the H half's TDC word settled up to 48 ps after posclk_h, so its first D window read the previous window's word and retried, which cost the cycle by which tt missed 8 (doc/failures/repl-tdc-word-late.md). At ff the L half loads one window later than at tt (valid_l at 53.0 ns against 48.6 ns), which is the cycle by which ff misses 8. A rerun of the ff deck with the logic's waveforms dumped shows why: in the L half's first window after `run`, the ring's parity output fell 40 ps after posclk_l, so the logic took the stale parity, counted one ring period short and placed the live target there, and it replaced the target one window later (doc/failures/ring-parity-close-ff.md).
- F is taken at the posclk after the F window, because REPL2's decisions arrive 0.3 to 2.2 ns after the F window's own posclk (doc/failures/corelogic-late-replica-words.md).
- At ss two rising edges after lock lie 40 ps early, so lock_cycles reads the run's length plus one there, although phase_error is met at every corner. REPL2 returns F one code low at most leads at ss (fine bench, doc/fine.md).
- The two runts at tt and ss are output phases in the first 1.3 ns, from the power-up of the `uic` start before the reference's first edge. None comes from the enable or the switch out of bypass.
- The supply draws about 4.5 mW with the rings still gated before enable, and 10 to 17 mW locked, against 5 mW at tt. doc/power.md breaks it down by block: the replica lines' close paths switch on every reference edge and take about 4 mW even with no live pick.
- The run starts from one power-up state. A copy of the deck whose divider came out of the `uic` start in its other state locked 13.2 cycles after enable at tt (doc/power.md), so lock_tt is met from this start state only.

## Why the logic is RTL in this run

The synthesized core logic is about 1,000 kit cells and 10,000 transistors a half. In the loop it would more than double the device count and take the memory far past the 6 GB a run may use, so the logic is checked on transistors in its own bench and by STA, and the loop uses the RTL with STA's delays.
