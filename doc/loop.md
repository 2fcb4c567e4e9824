# The closed loop on transistors

bench/loop.sp holds the whole DLL at 200 MHz and 50% duty. The DLL is its own top-level netlist (spice/estrel.sp): the analog core (spice/estrel_core.sp with REFBUF, BIAS, both ring halves, the strobe lines, the main SEL and MIX of each half, the replica lines with their TDC and tunable delay units, COMB and DRV), the kit buffers that carry the logic's outputs into the core, and the lock and ref_fault pins (spice/lock_pin.sp). The reference comes from a 50 Ω source with 50 ps edges and a 20 fF pad load, and ckdll drives 50 fF.

The logic runs as RTL in one Icarus process under ngspice's d_cosim: CTRL, a scripted register host that writes en with mode track on the first clk_half edge that CTRL accepts (the third after reset), and both halves' core logic. Each group of logic outputs leaves through an XSPICE digital buffer whose delay is the latest clock-to-output time that STA gives for that group at the run's corner (flow/core/cosim_delay.txt), and tests/test_loop_delays.py holds the deck's delays equal to that table.

## Start state and solver

- The run uses KLU, which costs about 2.65 times less a time point than the default solver. KLU cannot find the operating point once d_cosim is in the deck, so the run starts from `uic`: the core supply charged, BIAS at its operating point of the corner (taken from a bias-only operating point at tt, ss and ff and typed into the deck), every other node at 0 V, and reset held.
- BIAS alone takes 25 to 60 ns to start with every starved stage on it, which is why it is preset. A first try that ramped the supply left vbp thrown above the rail through its decoupling capacitor and BIAS off, so no ring ran (doc/failures/loop-bias-preset.md).
- The drain of every starving pfet starts at the supply as well (build/loop_ic.sp, written by bench/loop_ic.py from the netlists). From 0 V those drains kicked vbp up by 130 mV, and BIAS took over 100 ns to work it off, so codes measured during acquisition no longer fitted the main path a few cycles later (doc/failures/loop-bias-kick.md). vbp now stays within 5 mV of its operating point.
- trtol stays at 7 (`.options xtrtol=7`), only the measured nets are saved, and the largest step is 100 ps. The fine bench has shown path delays up to 22 ps long at a 50 ps largest step, so the loop's edge offsets carry a numerical error, which is measured against a finer run below (Numerical error and run time).
- Device bypass is on (`.options bypass=1`): a MOSFET whose terminals have moved less than the tolerances since its last evaluation keeps that evaluation, and most of the deck is idle at any time point. On the revision before REPL2's held decisions it cut the tt run from 1,002 to 619 s. A 45 ns copy of the deck with and without it gave the same ckdll edges within 1.3 ps in bypass mode. The same full run moved the rising edges after lock from -16..-51 ps to -6..-29 ps, because some of REPL2's decisions then lay near a tie and fell either way with the numerics. The held decisions of REPL2 (doc/repl.md) end that failure mode, and the edges of this revision lie within 40 ps at tt either way, and the runs below show that the largest step matters more than bypass. Looser tolerances on this deck before the layout capacitance (vntol 1e-3, abstol 1e-9) saved only 6%. On the extracted cells abstol 1e-10 and vntol 1e-5 cut the tt locked start from 8.9 to 5.0 Newton iterations a point and moved no edge by more than 0.29 ps, so the locked start runs with them (Run time of the locked start).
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

## Numerical error and run time

We measure the deck's numerical error with copies of it that differ only in the largest time step, in device bypass and, for the locked start, in the current and voltage tolerances. bench/loop.mk runs each copy through `signoff sim` on a configuration that bench/loop_variant.py writes from signoff/estrel.toml, under a name of its own in build/signoff, so two can run side by side. None of them is part of CI.

| Target | Run |
|---|---|
| `make loop-reference CORNER=tt` | 20 ps largest step, bypass off, the closed-loop reference; MHZ=180 runs it at another reference frequency |
| `make loop-variant CORNER=tt STEP=30 BYPASS=1` | any largest step below d_cosim's 120 ps output delay, bypass on or off |
| `make loop-locked CORNER=tt` | the locked start (below), at 20 ps without bypass unless STEP and BYPASS are given, with LOOSE=1 for the looser tolerances and MHZ for a reference run at another frequency |
| `make loop-frequencies` | the loop at tt at 110, 130 and 160 MHz, 50% duty, 16 cycles after enable, at the reference setting unless STEP and BYPASS are given |

Each target ends by printing the output edges after lock against their reference edges (`loop_variant.py edges`). `loop_variant.py compare RUN REFERENCE` gives the largest difference between the two runs' output edges at the same reference edge, rising and falling, from lock to the end. A setting agrees with the reference when that difference is 2 ps or less. The locked start's copies print their own run time between stops along the transient (`loop_variant.py profile`), taken from ngspice's `rusage`.

### Runs with the layout capacitance

Schematic, tt_025C_1v80, revision 3c12cbf (the commits after it do not change the deck), each run through `signoff sim` on one thread with one other loop run and other benches on the machine. Time and memory are ngspice's `rusage` (total elapsed time, which the CPU time followed within 2% in `ps`, and the largest program size).

| Setting | lock_cycles | phase_error_ps | Rising edges after lock | Falling edges after lock | power_mw | runt_pulses | Largest difference from the reference | Time | Memory |
|---|---|---|---|---|---|---|---|---|---|
| 20 ps, bypass off (reference) | 8 | 24.3 | +23.4 to +25.1 ps | +8.8 to +11.3 ps | 13.16 | 2 | | 3,761 s | 5.44 GB |
| 30 ps, bypass on | 8 | 34.2 | +32.0 to +37.0 ps | +18.7 to +21.4 ps | 13.20 | 2 | 11.9 ps | 3,111 s | 5.44 GB |
| 100 ps, bypass on (CI) | no figure | | | | | | | stopped after 41 min before 48 ns | 5.5 GB |

- Both finished runs load the same sets: positions of 27 in both halves, D = 0 and F = 0 in L, D = 0 and F = 7 in H. The 30 ps run puts every edge about 10 ps later than the reference on the same codes, so its error is in the analog path's delays and not in a decision. It does not agree, and it saves only 17% of the time.
- The CI setting did not finish. `make loop` hit the bench's 25-minute time-out before the enable at 21.5 ns, and a copy with a longer limit had not loaded its first bank after 41 CPU-minutes (failure note "Loop: the CI setting no longer finishes at tt").
- 20 ps with bypass on was not run here. On this revision it is reported at 3,184 s with lock in 8 cycles, rising edges 22.7 to 24.3 ps late, phase_error 23.3 ps and 13.16 mW, within 1 ps of the reference's ranges. Its edges have not been compared with the reference edge by edge.

On the revision before the layout capacitance the same comparison was made at every corner. The CI setting gave lock in 8, 17 and 9 cycles and phase errors of 10.0, 24.8 and 7.7 ps at tt, ss and ff, while the reference gave 8 cycles and 2.4 ps at tt, 8 cycles and 5.1 ps at ss, and no lock in 16 cycles at ff, where every rising edge came 76.5 to 78.2 ps late. At ff, 20 ps with bypass on reproduced the reference's edges within 0.2 ps in 1,676 s, and 40 ps without bypass acquired differently and left the falling edges about 20 ps late. The step sets the error, and bypass does not.

A trusted closed loop therefore takes about an hour a corner on one thread, against the 30 minutes a corner that a bench may take.

### Reference on the floorplan loads

`make loop-reference` at every corner, with the floorplan's wire loads, the MIM replica pin load, the divider reset and the core logic that raises valid only on a fired set (schematic, 20 ps largest step, bypass off, one thread beside other runs). tt ran on commit d514036, ss and ff on eeadbac, which changes no netlist of the deck. None has the count latches of the ring half, which came later.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| Enabling clk_half edge | 21.67 ns | 21.97 ns | 21.55 ns |
| Sets loaded | L: position 25, D = 0, F = 0 at 48.2 ns; H: position 25, D = 1, F = 4 at 50.6 ns | L: position 17 at 64.2 ns; H: none | L and H: position 35, D = 0, F = 0 at 47.8 and 50.2 ns |
| lock rises | 57.74 ns (7.2 cycles) | never | 57.29 ns (7.1 cycles) |
| lock_cycles | 8 | 17 (no lock) | 17 (edges outside the limit to the end) |
| Rising edges after lock | +36.7 to +37.8 ps | bypass to the end | +183.8 to +186.4 ps |
| Falling edges after lock | +5.2 to +7.5 ps | bypass to the end | +42.1 to +44.3 ps |
| phase_error_ps | 37.2 | 387.5 (the bypass path) | 185.3 |
| power_mw | 13.34 | 9.49 | 18.25 |
| runt_pulses | 2 (the uic power-up) | 2 | 1 |
| Time, memory | 5,210 s, 5.44 GB | 1,953 s, 5.44 GB | 2,013 s, 5.44 GB |
| Newton iterations a point | 11.8 | 5.2 | 5.5 |

- At tt the L half again settles at D = 0 and F = 0, so the rising edges lie where the fine path's minimum puts them, 13 ps later than on the loads before. phase_error is met with 2.8 ps to spare.
- At ss the loop does not lock. From 42.4 ns the H half's windows read short (STATUS range_hi_h): its window of 2.46 ns at 50% duty holds fewer than k + 2 = 16 positions with a ring step of 143 ps, which is the ring bench's reach of -1 at 45% (ring_reach). CTRL keeps bypass, as it must with a half flagged.
- At ff both halves settle at D = 0 and F = 0 and every rising edge comes 184 to 186 ps late, so the fine path's minimum lies far beyond the low-end rule of k = 14 there (ring_k_rules). lock rises on CTRL's own count, but the loop's count finds no cycle from which every edge is within the limit.
- The failures at ss and ff are the margins that the next piece of work restores. They are trusted figures of the design on these loads, not numerical error, and the locked start at ff (below) reproduces the ff edges within 0.3 ps.

### Run time of the locked start

The locked start at the reference setting took 1,763 s at tt (rusage analysis and netlist time, 1,769 s on the clock), over the 25 minutes that leave a loaded CI machine some margin. Its profile shows where the time goes:

| Window (ns) | What runs | Reference: s, iterations a point | Bench setting: s, iterations a point |
|---|---|---|---|
| 0 to 0.5 | `uic` power-up, reset held | 19, 7.2 | 14, 5.0 |
| 0.5 to 1 | reset released, logic outputs leave their undefined level | 181, 34.9 | 22, 7.9 |
| 1 to 4 | reference's first edge, locked start at 1.67 ns, rings started | 100, 7.6 (4.4 to 15.9) | 60, 4.6 |
| 4 to 5 | DRV leaves the reference, first picks | 74, 18.8 | 19, 5.1 |
| 5 to 15 | lock, load at 11.7 ns, replicas running | 459, 12.1 (10.1 to 14.0) | 185, 5.0 |
| 15 to 52.5 | refresh and settled cycles | 818, 6.8 (6.2 to 8.2) | 671, 5.0 |
| Transient | | 1,651 s, 26,596 iterations, 2,953 accepted points, 8.9 a point | 971 s, 14,634 iterations, 2,897 accepted points, 5.0 a point |
| Whole run with the netlist | | 1,763 s, 5.44 GB | 1,094 s, 5.44 GB |

The windows are separated by `stop when time` points, which every copy of the locked start holds at the same times, so the profile costs the same few extra points in each. A stop that ngspice passes over (the one at 1.5 ns at ff) is skipped, and the loop that prints the profile checks the time reached, because a resume left over after the end starts the transient again.

- The number of time points is set by the 20 ps largest step almost everywhere (about 54 a nanosecond), so the run time follows the Newton iterations a point. About 75% of the time is device load, 49 ms an iteration with bypass off.
- At tt with the default tolerances a point needs 35 iterations around the reset release, 14 to 19 in the first cycles of lock, and still 6 to 8 after 20 ns. The closed-loop references at ss and ff on eeadbac took 5.2 and 5.5 iterations a point (1,886 and 1,943 s), and the one at tt on d514036 11.8, so the slow convergence belongs to tt. It fades over tens of nanoseconds. That fits high-impedance nodes that start at 0 V from `uic` and leak toward their levels, with off devices whose sub-nanoampere currents still move between iterations against the 1 pA current tolerance. The looser tolerances below remove it, which supports that reading, but the nodes were not identified.
- The bridges and d_cosim add time points, not iterations. A copy of a seven-stage ring deck of kit transistors with seven adc_bridge taps, digital buffers and four dac_bridge outputs took 4.8 iterations a point against 4.9 without them, and 2,352 points against 1,017 over the same 20 ns. In the locked start their breakpoints add about 7% to the 50 points a nanosecond that the largest step sets.
- This ngspice build does not cut the step when a point fails to converge in itl4 iterations. The same ring deck gave 4,969 iterations and no rejected point with itl4 at 2, 3, 5, 10 (the default) and 50, so a hard point iterates until it converges instead of being retried at a smaller step. chgtol and the integration method act on the truncation error, which does not set the step here, and were not tried.
- With the current tolerance at 0.1 nA (abstol=1e-10) and the voltage tolerance at 10 uV (vntol=1e-5) every window takes about 5 iterations a point. Both are far below what moves an edge: a switching stage carries tens of microamperes, and an edge slews about 30 mV a picosecond. reltol stays at 1e-3, because it also sets the truncation error.

Each lever on its own and together, at tt on the same locked start:

| Setting | Run time | Iterations a point | Load an iteration | Largest difference from the reference |
|---|---|---|---|---|
| 20 ps, bypass off (reference) | 1,763 s | 8.9 | 49 ms | |
| 20 ps, bypass on | 1,458 s | 9.6 | 32 ms | 1.11 ps |
| 20 ps, bypass off, abstol 1e-10, vntol 1e-5 (bench setting) | 1,094 s | 5.0 | 51 ms | 0.29 ps |
| 20 ps, bypass on, abstol 1e-10, vntol 1e-5 | 864 s | 5.0 | 37 ms | 1.54 ps |

- Bypass makes an iteration cheaper but leaves the iterations, and it moves the edges. With bypass on every edge lies 0.5 to 1.1 ps earlier than the reference's, and with the tolerances as well 0.6 to 1.5 ps earlier, a difference that grows over the run.
- The tolerances alone cut the iterations to 5 a point and leave the edges where they were. Every edge but the first falling one lies within 0.04 ps of the reference's, and that one, at 13.5 ns, differs by 0.29 ps. phase_error_ps, power_mw and the checks come out the same to the printed digits.
- These comparisons hold the step at 20 ps. On them the bench setting was first 20 ps with bypass off and the looser tolerances, 18.2 minutes at tt. A smaller step then showed that 20 ps itself is not converged (Time step of the locked start, below).

Every locked-start run on the floorplan loads, each beside other loop runs and benches on the machine (run time from rusage, analysis and netlist):

| Run | Setting | Corner | Outcome | Run time | Memory | Accepted points | Iterations | Largest difference from the reference |
|---|---|---|---|---|---|---|---|---|
| loop_locked_s20b0_tt | 20 ps, bypass off (reference) | tt | checks right | 1,763 s | 5.44 GB | 2,953 | 26,596 | |
| loop_locked_s20b1t_tt | 20 ps, bypass on, abstol 1e-10, vntol 1e-5 | tt | checks right | 864 s | 5.44 GB | 2,897 | 14,592 | 1.54 ps |
| loop_locked_s20b1t_ff, first run | the same | ff | void: the stop at 1.5 ns was passed over, and the resume left over started the transient again | 798 s of transient before the restart | 5.44 GB | 2,899 | | |
| loop_locked_s20b1t_ff | the same | ff | checks right | 803 s | 5.44 GB | 2,899 | 14,833 | |
| loop_locked_s20b1_tt, first run | 20 ps, bypass on | tt | stopped after a minute to run ff first | | | | | |
| loop_locked_s20b1_tt | 20 ps, bypass on | tt | checks right | 1,458 s | 5.44 GB | 3,020 | 29,482 | 1.11 ps |
| loop_locked_s20b0t_tt | 20 ps, bypass off, abstol 1e-10, vntol 1e-5 | tt | checks right | 1,094 s | 5.44 GB | 2,897 | 14,634 | 0.29 ps |
| loop_locked_check | bypass and tolerances, from the bench deck with a stand-in ss entry | ff | stopped after two minutes to run ff at the bench setting | | | | | |
| loop_locked_s20b0t_ff | 20 ps, bypass off, abstol 1e-10, vntol 1e-5 | ff | checks right | 1,063 s | 5.44 GB | 2,898 | 14,827 | 0.97 ps from bypass on with the same tolerances |

The reset release alone cost the reference 181 s. The logic's reset values reach the bridges 0.4 to 0.9 ns after time zero (d_cosim's 120 ps and the output buffers' delays), and until then the outputs probably hold the bridges' undefined level (vdd/2), with the kit buffers behind them near their switching threshold. A start with the undefined level at 0 V might be cheaper, but it changes the start state and would need its own reference run, so it was not tried.

### Time step of the locked start

At 20 ps the locked start takes about 30 time points a ring period at tt and 22 at ff, below the 50 that an edge measurement needs. We ran it again at smaller steps on the same held sets and netlist, each through `make loop-locked` with STEP, BYPASS and LOOSE (schematic, kit cells on their layout capacitance, floorplan loads with the core's output wires, revision 449d1bb's netlist unless named). Edges are the mean offsets of ckdll from the reference, before the refresh (cycles 2 to 6 after the start) and after it, from bench/loop_variant.py locked-checks.

| Run | Corner | Rising before, after | Falling before, after | phase_error_ps | Accepted points | Iterations a point | Run time |
|---|---|---|---|---|---|---|---|
| 20 ps, bypass off, loose (CI on 5447576) | tt | +61.0, +37.0 | +4.5, +5.9 | 37.0 | 2,897 | 5.0 | 967 s |
| 10 ps, bypass off, loose (6d5d62a) | tt | +54.7, +31.4 | -2.4, -1.1 | 31.5 | 5,490 | 4.27 | 1,655 s |
| 10 ps, bypass on, loose | tt | +54.4, +30.3 | -2.8, -2.6 | 30.3 | 5,482 | 4.20 | 1,204 s |
| 5 ps, bypass off, loose | tt | +53.1, +29.9 | -3.9, +6.9 | 29.9 | 10,742 | 3.66 | 2,602 s |
| 20 ps, bypass off, default tolerances (6d5d62a) | ff | +201.0, +184.9 | +42.2, +43.1 | 184.9 | 2,898 | 5.55 | 1,152 s |
| 10 ps, bypass off, loose | ff | +188.0, +171.4 | +29.4, +29.8 | 171.4 | 5,480 | 4.16 | 1,505 s |
| 8 ps, bypass on, loose | ff | +186.6, +169.5 | +28.1, +28.2 | 169.5 | 6,824 | 4.00 | 1,404 s |
| 5 ps, bypass off, loose | ff | +184.8, +168.0 | +26.3, +26.7 | 168.0 | 10,725 | 3.65 | 2,413 s |

Every run counted every window after the first of each half at its held position (16 at tt, 17 at ff) and moved F of the L half from 2 to 0 at the refresh, with its rising edges toward the reference. Run times are rusage's elapsed time beside two other loop runs and ring benches, and memory is 5.38 GB in each.

- The edges move earlier as the step falls, and the trapezoidal rule's error grows with the square of the step. At tt the same edges moved 6.3 to 7.0 ps from 20 to 10 ps and 1.5 ps from 10 to 5 ps. At ff they moved 13 to 14 ps from 20 to 10 ps, because the ring's period there is the shortest (434 ps).
- The 20 ps figures, CI's and the closed-loop references', are therefore 6 to 7 ps late at tt and about 14 ps late at ff (doc/failures/loop-step-20ps.md). The tolerance and bypass comparisons above held the step at 20 ps and are not affected.
- At 5 ps the H half's refresh at tt took F = 5 where every other run kept 4, so its falling edges after 35.7 ns lie one code (about 8 ps) later. REPL2's decision there lies near a tie (repl2_offset). The comparison below is made on the edges that run on the same codes.
- Against the 5 ps run at tt, 10 ps with bypass on differs by at most 1.8 ps on the rising edges and 1.2 ps on the falling ones before the H refresh. Bypass on costs 0.5 to 1 ps here and saves 27% of the time.
- At ff every run held the same codes. Against the 5 ps run, 10 ps without bypass differs by up to 3.4 ps, and 8 ps with bypass on by up to 2.0 ps (1.5 to 2.0 ps on every edge), which is at the limit. By the same square law the 5 ps run itself still lies about 0.6 ps late at ff, so that margin is nil. A step of 7 ps would take about 1,600 s alone, too close to the bench's 30 minutes on a loaded machine, and was not run.

The bench setting is therefore 10 ps with bypass on and the looser tolerances, and 8 ps at ff, where the deck's own supply picks the step (`loop_variant.py bench-deck --step 10 --step-ff 8`). That is 57 points a ring period at tt and 54 at ff. ss was not compared on this revision, because its held set needs a closed-loop run at a frequency where ss locks (below).

### Locked start

Where the closed loop would take over 30 minutes a corner, the specification lets two runs stand in its place: the settling run on the model fitted at the corner, and ten reference cycles on transistors alone, started in lock, which show the right count and a correction of the right sign. `make loop-locked` is the transistor half. It runs a copy of the loop deck whose logic is put in lock on the first clk_half edge after reset (1.67 ns at tt) and stops at 52.5 ns, ten reference cycles later.

The logic shim (bench/cosim/loop_logic_cosim.sv) sets the RTL's state on that edge from plusargs, so the product needs no switch for it:

- Each half holds the set that the reference run at the corner ended with (position, target words, D and F, from the shim's bank trace in that run's log), in its bank and its shadow, with `valid` set. F of the L half starts two codes late, which puts the rising edges about 24 ps later.
- Each half's fired flag for its held set is set too, because the core logic raises valid only on a set whose held pick has fired.
- CTRL is enabled in track with lock set, bypass low and the lock flag settled. Its refresh count brings the load on the next rising edge of clk_half (11.7 ns), and the L half's bank takes the refreshed set 21.5 ns later.
- The ring start keeps its usual clear of one clk_half cycle and overflow blank of three edges, and the first two windows of each half are not checked for a slip, as after a bank move.

The first clk_half edge serves as well as the second did. The clear and the overflow blank count clk_half edges from the start, not from reset, and every window after the first of each half gave the held position. The edge is 10 ns earlier, and so is the refresh, which lets the run end ten cycles after the start with two settled cycles after the last bank change.

`loop_variant.py locked-checks` reads the shim's window trace and the bank trace from run.log and the edges from loop_wave.txt. The count check requires every window after the first of each half to give the held position. The correction check requires that F of the moved half steps back against its offset at the refresh, and that its edges move the same way and end closer to the reference. The edges before the refresh are taken from the second to the sixth cycle after the start, and after it from one cycle after the last bank change to the end. phase_error_ps is taken over the last two cycles and power_mw over cycles 3 to 10, in which the replicas run throughout.

| Figure | tt, 20 ps, bypass off (reference) | tt, bench setting | ff, bench setting |
|---|---|---|---|
| Held sets (L with F two codes late) | L 25, D 0, F 2; H 25, D 1, F 4 | the same | L 35, D 0, F 2; H 35, D 0, F 0 |
| Windows checked, positions off the held one | 16, 0 | 16, 0 | 17, 0 |
| F of L at the refresh | 2 to 0 at 33.2 ns | 2 to 0 at 33.2 ns | 2 to 0 at 32.8 ns |
| Rising edges, mean before and after the refresh | +60.8 ps, +36.8 ps | +60.8 ps, +36.8 ps | +200.9 ps, +184.9 ps |
| Falling edges, mean before and after (H unmoved) | +4.6 ps, +6.0 ps | +4.5 ps, +6.0 ps | +42.3 ps, +43.1 ps |
| correction_errors | 0 | 0 | 0 |
| phase_error_ps, last 2 cycles | 36.8 | 36.8 | 184.9 |
| power_mw, cycles 3 to 10 | 13.89 | 13.89 | 18.93 |
| runt_pulses | 3 | 3 | 2 |
| Run time (rusage), memory | 1,763 s, 5.44 GB | 1,094 s, 5.44 GB | 1,063 s, 5.44 GB |

Schematic with the floorplan loads, the deck of eeadbac with the locked start of this branch (cc834dc for the reference, 87e546b for the others, which changes only the profile's control loop), one thread through `signoff sim`. The held sets come from `make loop-reference` at tt on d514036 and at ff on eeadbac. The bench setting is 20 ps with bypass off and the looser current and voltage tolerances (Run time of the locked start, above).

### The locked start in CI

The `loop_locked` bench of signoff/estrel.toml runs the locked start at every corner at the bench setting, now 10 ps (8 ps at ff) with bypass on and the looser tolerances (Time step of the locked start). The CI figures in this section came from the earlier 20 ps setting. Its deck (build/loop_locked/loop_locked.sp) is written at build time by `loop_variant.py bench-deck` from bench/loop.sp and the held sets of bench/loop_locked_sets.toml, which names the reference run that gave each corner's sets. The shim cannot see the corner, so the deck releases reset at 0.2, 0.35 or 0.5 ns by the supply (ss, ff, tt) and the shim takes the sets of that corner. `loop_variant.py bench-post` prints the count and correction figures, and the project's rows locked_count (count_misses) and locked_correction (correction_errors) hold both at zero. phase_error_ps, power_mw and runt_pulses are printed beside them under the bench's own name, so they never stand in for the closed loop's rows.

ss has no held sets, because its reference did not lock. The sets file says so, and the deck ends the ss run at its first stop (0.5 ns) with a message and a failed exit, so both rows fail at ss and stand in signoff/pending. A trial run of the bench at ss through `signoff sim` stopped there as intended. The bench at tt through `signoff sim` on 3ce5b7a, with the count latches of the ring half, took 1,032 s on the clock and printed count_misses 0 of 16 windows, correction_errors 0 (F of L 2 to 0, rising edges +61.0 to +37.0 ps), phase_error_ps 37.0, power_mw 13.85 and runt_pulses 3, within 0.2 ps and 0.05 mW of the run before the latches.

- The count and the correction are right at tt, and the rising edges end where the closed-loop reference's are (+36.7 to +37.8 ps). The H half was not moved and its refresh kept its set, so the falling edges stay within 2 ps.
- Two of the runts are the `uic` power-up before the reference's first edge, as in every loop run. The third is a low phase of 489 ps at 3.8 ns, where DRV leaves the reference for a combiner that has not yet been set by an L pick. It comes from starting with bypass low, not from a mode change of the product. Figures of this run are therefore taken after the start, and runt_pulses of the product comes from the settling run.
- The lock pin rises one clk_half cycle after the start (11.5 ns at tt, 10.9 ns at ff) and stays high to the end.
- At ff the count and the correction are right too, but the two codes of F move the rising edges only 16 ps, and they end 185 ps late, where the closed-loop reference at ff on eeadbac ends (+183.8 to +186.4 ps, no lock in 16 cycles, phase_error 185.2 ps). The locked start shows the loop's response there, not a met phase error. Its two runts are one partial pulse of the power-up and a low phase of 389 ps at 3.8 ns from DRV's switch.
- At ss there is no locked start. The reference at ss (make loop-reference CORNER=ss on eeadbac) did not lock in 16 cycles: its L half loaded a valid set at 64.2 ns, but the H half's bank never became valid, so there is no set for H to hold.

`make loop-locked-deck` writes build/loop_locked/loop_locked.sp, one deck for a bench at every corner, from bench/loop_locked_sets.toml, where the held sets of each corner are typed with the run that gave them. The shim cannot see the corner, so that deck releases reset at a time of its own for each corner (0.2, 0.35 and 0.5 ns at ss, ff and tt, chosen by the supply as the deck's delays are) and the shim takes the sets named for the time it sees. The deck is not in signoff/estrel.toml, and its rule fails, until the sets file holds ss.

The settling half is the model bench (`model`, bench/model_fit.py). It fits every block at the corner and runs the model around the real logic, and it prints lock_cycles counted from its edge file by lock_cycles of bench/edges.py, the loop's own measurement. That count can serve as the loop's lock_cycles once the rows name that run (a figure of the model bench, not of the loop). phase_error_ps, power_mw and the count and correction checks would then come from the locked start, and runt_pulses from the model's check over every mode change.

### Other reference frequencies

`make loop-frequencies` runs `loop-frequency-110`, `-130` and `-160`, each a copy of the loop deck with the reference period at 9.09, 7.69 and 6.25 ns and the stop time scaled to keep 16 cycles after enable, at the reference setting. Each prints the loop's figures and its edges after lock.

The 160 MHz copy ran at tt on eeadbac, before the count latches, in 6,297 s and 5.44 GB. It did not lock: the H half loaded position 33 with D = 0 and F = 1 at 62.5 ns, but the L half never loaded a set and its picks never fired, so CTRL kept bypass (phase_error_ps 308.4, the bypass path, 10.85 mW). A second run on 05eab5f, with the count latches, bypass on and the looser tolerances (1,870 s), gave the same trace and saved the L half's outputs: its taps read 111 at every posclk_l, a state that a three-stage ring never holds, so the core logic made no position (failure note "Loop at 160 MHz: the L half never loads a set"). CTRL kept ckdll on the reference through bypass for the whole run, as the core logic's valid-on-fired rule intends.

The runs since then take the bench's tolerances (LOOSE=1) at a 20 ps largest step, so their edges carry that step's error of about 6 ps at tt (Time step of the locked start). Schematic, tt, one thread beside other runs:

| Frequency | Revision | Setting | Sets loaded | lock_cycles | Rising, falling edges after lock | phase_error_ps | power_mw | Run time |
|---|---|---|---|---|---|---|---|---|
| 110 MHz | b7019b3 (output wires, old tap capture) | bypass off | L position 47, D = 0, F = 0 at 85.2 ns; H position 47, D = 1, F = 0 at 89.6 ns | 17 (lock rises at 102.8 ns) | +87.9 to +90.0 ps, +18.8 to +22.1 ps | 88.7 | 8.81 | 3,062 s |
| 130 MHz | 5b02068 (output wires, old tap capture) | bypass off | L position 39, D = 0, F = 0 at 72.6 ns; H position 40, D = 0, F = 4 at 76.3 ns | 8 (lock rises at 87.4 ns) | +11.9 to +14.0 ps, +18.1 to +20.7 ps | 19.5 | 10.47 | 2,444 s |
| 160 MHz | merge of 80b05c0 and 5b02068 (new tap capture) | bypass on | L position 31, D = 0, F = 0 at 59.6 ns; H position 32, D = 0, F = 1 at 62.6 ns | 8 (lock rises at 71.5 ns) | +8.7 to +10.6 ps, +1.6 to +4.8 ps | 9.3 | 11.92 | 1,573 s |

- At 160 MHz the new tap capture ends the L half's bubble: both halves load a set and the loop locks within 8 cycles. 130 MHz locks in 8 cycles too, on the old capture. Neither 110 nor 130 MHz has been rerun on the new capture.
- At 110 MHz both halves settle at D = 0 and F = 0 (H at D = 1) with the rising edges 88 ps late, so the fine path's minimum is too slow for k = 14 there as at ff (ring_k_rules). phase_error is specified at 200 MHz only, but a 110 MHz reference is in range and the output is 88 ps late.


## Why the logic is RTL in this run

The synthesized core logic is about 1,000 kit cells and 10,000 transistors a half. In the loop it would more than double the device count and take the memory far past the 6 GB a run may use, so the logic is checked on transistors in its own bench and by STA, and the loop uses the RTL with STA's delays.
