Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Each fault below was shown with a failing case, worked by hand from the kit's standard-cell Liberty tables. The plan was fixed before sizing began. A second reading of the fixed plan found six more cases (S1 to S6), which we worked through against the design as it now stands.

The last column names the test or run that covers each case. "Exists" means the bench is in the project and runs in CI now. "To come" means the bench or part is not built yet, and the case is listed in signoff/pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Three standard NOR2 stages run at 0.43 to 0.47 ns at tt and up to 0.89 ns at ss cold, so a 2.25 ns window at 200 MHz and 45% holds 3 or 4 periods against the 5 needed, and no k fits.
     - Breaks lock
     - Coarse step of one ring stage (P = 6·periods + phase), a ring of one gating NOR2 and two starved inverters, fine-path rules measured from the ring tap, reach rule costed first at ss cold. Slow corner cold, fast corner hot.
     - Ring bench, ring_reach at every corner (exists). ring_flags needs the short flag from the core logic in the ring bench (to come). Slow-hot crossing outside CI (to come).
   * - R2
     - Unstarved gates have a supply sensitivity of 1.5 to 3.3, so 20 mV of ripple over 5.1 ns of held delay reaches 170 to 210 ps at slow-cold.
     - Breaks ripple_jitter
     - Rings, SEL, TDC and TDU lines lightly starved from one supply-independent bias. Slow-cold is a CI corner.
     - Ring bench prints S (exists). Ripple bench (to come).
   * - R3
     - Three SAR thresholds built from independent step delays add their errors to 3τ/16, and the mixer nonlinearity was not budgeted.
     - Breaks phase_error at ss
     - Each tunable delay unit is built from mixer copies, so its threshold tracks the mixer.
     - Replica design bench bench/repl.sp, run outside CI (exists). Fine bench with the mismatch sweep (to come).
   * - R4
     - The fine-path rules left out the pick and had no high-end bound, so a held count one off lands the edge up to 170 ps late or 124 ps early.
     - Breaks phase_error and lock in track
     - Two-sided rules from the ring tap to the pin, SEL of the ring's own stage with a (6 + 7/8)·τ range, acquisition clears the held position.
     - Costing in doc/costing.md from the ring and fine-path benches (exists). Fine bench stepping the picked edge (to come).
   * - R5
     - Reloading the period count alone while holding the phase makes the composed count jump, so slip and reacquisition loop at one count step in five.
     - Breaks lock
     - The bubble rule acts on the whole position P.
     - Core logic bench and model bench, period-boundary cases (exist). Ring bench ring_monotonic with the core logic (to come).
   * - R6
     - A reference that stops high leaves clk_half stopped and lock high, and the L-half flags change inside CTRL's sampling window.
     - Breaks flag sampling
     - Set-only latches for overflow, short and slip, L-half status timed on the falling edge, ref_fault from the latches, lock gated outside the clocked logic.
     - Logic bench with the stopped reference (to come).
   * - R7
     - Bypass changes inside the high phase and leaves a runt on ckdll.
     - Breaks "no glitch"
     - The output multiplexer switches only in the low phase, when both inputs are low.
     - Loop bench across every mode change, glitch row (to come).
   * - R8
     - A 400 ps phase step moves the count by two in 38 to 48% of positions, so whether the loop realigns or reacquires depends on a 1% fit.
     - Breaks agree_relock
     - A held pick that never fires is a slip at once; a difference of two or more is a slip only if it repeats.
     - Core logic bench, one-window disturbance, and model bench, 400 ps steps (exist). Agree bench (to come).
   * - R9
     - The plan's bench budgets add to about 250 CPU-minutes.
     - Breaks CI
     - 180 CPU-minutes for the whole run with no run over 25 minutes.
     - CPU time per bench in the README, from the CI log.
   * - R10
     - With K = 40 a 25 MHz reference never overflows at ss.
     - Breaks ring_flags
     - K = 32 and far-slow and far-fast cases at 10 MHz and 1.2 GHz.
     - Ring bench, far-slow and far-fast cases of the overflow flag (exists). ring_flags with the short flag (to come).
   * - R11
     - A registered run makes enable-to-run 0 or 2 cycles.
     - Risks lock
     - run is the enable register itself.
     - Logic bench (exists). Loop bench (exists, too long for CI yet, see doc/loop.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - S1
     - At ff and 100 MHz, 20 mV of ripple moves P over a 5.5 ns window by about 2.3 steps, so a fixed slip threshold of two steps drops lock on ripple and slow drift.
     - Breaks lock in hold and track
     - Fixed in the core logic. A position is far from the held one at 2 + Ph/16 steps or more, which clears ripple on long windows and still catches a reference step, and a track refresh takes the position of its own window, so slow drift follows the held position without a slip.
     - Core logic bench, ripple and drift cases (exist). Ripple case in the model bench (to come).
   * - S2
     - Disabling stops the rings with COMB possibly set, so the multiplexer waiting for both inputs low never switches, or the next enable starts with a short low pulse.
     - Breaks glitch
     - Partly built. CTRL keeps run high one more clk_half cycle after a disable, so the multiplexer reaches the reference first, and waits to see each half's valid drop after an acquire before it trusts it. COMB is not yet held cleared while run is low.
     - Logic bench, second enable after 0, 1 and 4 idle cycles (exists). Loop bench with a second enable (to come).
   * - S3
     - A reference far above range drives CTRL at a clock rate it was never timed for, so the short flag may never drop lock.
     - Breaks ring_flags at the pin
     - Partly built. lock is gated by the short and overflow latches in kit gates outside the clocked logic (spice/lock_pin.sp, inside the DLL's top-level netlist), and the latches are set-dominant. Not tested with a reference far above range.
     - Logic bench and ring bench far-fast case (to come).
   * - S4
     - A reference that stops while clear is high keeps the overflow latch cleared, so ref_fault never rises.
     - Breaks ref_fault
     - Latches are set-dominant in the core logic, and overflow is caught by an edge flop that needs no posclk. Not tested yet with a reference that stops while clear is high.
     - Logic bench with the reference stopped during clear (to come).
   * - S5
     - In track mode with refreshes every 32 or 48 cycles, codes measured at one ripple extreme are used at the other, so ripple jitter nearly doubles.
     - Breaks ripple_jitter in track
     - Not built yet. Rule: the ripple figure includes the refresh and its measurement delay, and refresh intervals that fail it are removed.
     - Ripple bench in track mode (to come).
   * - S6
     - With the plan's target delays no fixed k meets the low-end rule at ff and the high-end rule at tt and ss.
     - Breaks phase_error at ff
     - k is chosen from the measured d, t_in and s at all three corners, ff included.
     - Costing in doc/costing.md (exists).

Review of the first build
-------------------------

The first build was read netlist by netlist, bench by bench and through the loop deck and the model, and the loop deck's run time was measured. Each finding below was shown with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - L1
     - The loop deck holds 9,502 MOSFETs and 51,808 equations and takes 6.8 GB before its first step. ngspice cuts trtol to 1 with XSPICE present, so 120 ns of loop costs about 120 CPU-minutes, far over the 25-minute run limit.
     - Breaks CI
     - Fixed. The loop runs with KLU from a preset start (uic, core supply charged, BIAS and the starving pfets' drains at their operating values), trtol kept at 7, only measured nets saved and a 100 ps largest step. d_cosim's output delay is longer than that step, so a rejected step no longer sends the logic back in time. The lean pick and the leaner replicas bring the deck to about 7,600 MOSFET instances and 41,243 equations, and device bypass skips the idle stages' evaluation, so 103 ns takes 12.6 to 13.3 minutes and 5.3 GB a corner with three corners side by side (9.5 minutes alone at tt).
     - Loop bench in CI at every corner (exists). Its numerical error at the 100 ps step and with bypass is not measured (to come).
   * - L2
     - repl_en never reaches the core and the live pick fires every window, so the four replica lines take an estimated 3 to 5 mW and the DLL 6 to 9 mW against 5.
     - Breaks power
     - Fixed in the circuit. repl_en reaches both ring halves through a kit buffer and a latch that opens only while the picks are held clear, and stops the live pick and so the replica lines. The loop at tt still draws 12.4 mW over its last 8 cycles with the replicas idle, and 4.7 mW before enable that is not traced.
     - Ring bench, live_idle_errors (exists). Power row from the loop at tt (run, over the limit); breakdown by block, make loop-power and doc/power.md (exists: the replicas' close paths take about 4 mW with no live pick, and gating them is to come).
   * - L3
     - Each replica's REFBUF copy drives 10 to 15 fF where the real ck carries about 92 fF and ckb about 50 fF, so REPL2's edge leads the real one by 30 to 60 ps at tt against a 10 ps budget, and the replica bench measures against the copy's own edge.
     - Breaks phase_error
     - Fixed. Each REFBUF copy drives the original's remaining load, REPL1 compares on the clock that falls at its close as the ring gate does, and a wider first stage in the copy makes up for the replica pin's slower edge. The replica offsets lie within 8 ps at every corner in the fine bench (L half 1.3 to 7.6 ps, H half -3.2 to 1.4 ps), though the sizing tracks the corners only roughly.
     - Fine bench, ckref to ckdll with replica codes, replica_offset_ps (exists, fine_sweep not met).
   * - L4
     - TDC thresholds are 27 ps late at tt and 40 ps at ss, the SAR residual is 68.6 ps at ss, and the mixer steps are 10 to 12 ps off their mean. The model sets replica offsets to zero and adds a rounding the circuit does not have.
     - Breaks phase_error and agree_delay
     - Partly fixed. The TDC trim is an nfet gate that no longer follows the MIM corner, REPL2 resolves and retimes each decision in turn and its units follow the held decisions, so a near tie can no longer leave F four codes low, and the selector's tap_b has its own decoder (MIX error 2.4 ps at tt). The model drops the SAR rounding and fits the replica offsets, TDC thresholds and the first SAR unit at each corner. The fine sweep is met at tt and ff; REPL2 still returns F about one code low at most leads, which misses it at ss, and takes about 5 ns at ss.
     - Fine bench and fine_path bench in CI (exist). Model bench printing the fitted errors (exists).
   * - L5
     - ring_reach is met with no spare position at ss (16 against k + 2 = 16) on a bench with an ideal gate drive and 2 fF pick loads, so 10 to 20 ps of skew or mismatch gives a short flag and no lock.
     - Breaks lock at ss
     - Partly fixed. With REFBUF behind the real clock loads and SEL on the picks, ss first gave 15 positions. The pick is now lean (307 MOSFETs from 615) and its flop faster, and the taps are caught within about 35 ps of the close, so ss gives 16 positions again (reach 0) and the loop at ss locks. No spare position was won, and k = 14 misses the low-end rule at ff by 50 ps.
     - Ring bench with REFBUF and SEL loads, ring_reach at every corner (exists, met). Crossings (to come).
   * - L6
     - By STA at ss the live-target path takes 3.9 ns against a 2.25 ns gated time, the decision path 4.4 ns against a 5 ns window, and the bank's strobe lands after the next window opens. The loop's fixed 0.5 ns logic delay hides all three.
     - Breaks lock at ss
     - Fixed in the logic. The live target is registered, the slip compare is pipelined and d_repl has its own flops, and the gates are sized by OpenROAD. Worst setup slack +0.134 ns at ss_n40C_1v60 Liberty. The loop delays each output group by its STA clock-to-output time at the corner. posclk and the strobe at ss still leave the live target late against the ring's settle deadline.
     - make core-logic-sta in make test, failing on negative slack (exists). Loop at ss (exists, locks 7.4 cycles after enable).
   * - L7
     - The model locks in exactly 8 cycles. With a few ps rms of reference jitter the F window must read exactly the first D, so acquisition restarts and lock takes 10 cycles for most seeds.
     - Breaks lock
     - Partly fixed. A D that moves by one code no longer restarts the measurement, a D that moves by two retries the F window instead of starting over, CTRL ignores the rings' stale flags after an idle enable, lock may rise on the falling clk_half edge, and F is taken once REPL2 has decided, and REPL1's word settles before posclk at tt and ff. The transistor loop locks 7.2 cycles after enable at tt (lock_tt met), 7.4 at ss and 8.1 at ff, where the L half's first window takes the ring's parity after posclk and re-places its live target one window later.
     - Core logic bench alternating-D, late-F and stale-flag cases and model bench with seeded jitter (exist). lock_tt, lock and the stretch row from the loop in CI (exist; lock_tt met, lock not met at ss and ff, stretch not met).
   * - L8
     - The model at ss stops on its own assertion after the early 400 ps phase step.
     - Breaks relock_model at ss
     - Cause found in the logic: the early step leaves one low phase of 2.1 ns, which at ss holds 15 positions, raises short and restarts acquisition with both banks empty. The bench now spreads the step over one cycle and keeps the one-edge step as its own case. relock_model is met at tt and ff; at ss the run stops on the fitted REPL2 offset.
     - Model bench, relock_model at every corner (exists, fails at ss).
   * - L9
     - sel.sp, tdc.sp, tdu.sp, bbpd.sp and repl2.sp are written by scripts that make never runs.
     - Product blocks not hand-written
     - Fixed. sel.sp, tdc.sp, tdu.sp, bbpd.sp, repl1.sp and repl2.sp are hand-written with their reasons beside the devices, and the generators are gone. The two generated bench decks are written by make and checked against the committed copies.
     - make test runs ring-deck-check and fine-path-deck-check (exist).
   * - L10
     - The ring and fine-path benches drive codes, targets, run and bypass straight from PWL sources, and the ring's gate from an ideal source.
     - Optimistic benches
     - Fixed. The ring and fine-path benches drive codes, targets, run, repl_en and bypass through kit cells, and the ring's gate through REFBUF from a 50 Ω source.
     - Ring and fine_path benches (exist).
   * - L11
     - The gating of lock by ref_fault and the short latches exists only in the loop deck.
     - Benches and datasheet miss the product
     - Fixed. The lock and ref_fault pins are in spice/lock_pin.sp inside the DLL's top-level netlist spice/estrel.sp, which the loop deck instantiates.
     - Loop bench (exists). A far-fast reference into the lock pin (to come).
   * - L12
     - The loop deck's register host writes en while CTRL's reset synchronizer still holds reset, so run never rises.
     - Breaks lock
     - Fixed. CTRL ignores writes on the first two clk_half edges after reset, the start-up table in doc/ctrl.md gives edge 3 as the first accepted write, and the host writes there. The loop deck fails its measure when run never rises.
     - Logic bench first-write cases (exist). Loop bench (exists, run rises 0.9 ns after the enabling edge at tt).

Review of the figures
---------------------

The build that first locked on transistors was read again for whether its figures can be trusted: the netlists, the loop deck and its waveforms, the model and the logic, with held-out runs at finer steps, other reference frequencies and the kit cells' own layout capacitance. T1 to T7 are the findings of that reading that concern the figures themselves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - T1
     - The loop deck runs at a 100 ps largest step with device bypass, about 13 time points a ring period. At a 20 ps step without bypass, ss locks where the CI run did not, and ff leaves every rising edge 77 to 78 ps late where the CI run met phase_error.
     - Figures untrusted
     - Fixed by the two runs at tt and ff, open at ss. The closed loop at 20 ps without bypass is recorded at every corner on the floorplan loads: it locks in 8 cycles at tt with phase_error 37.2 ps in 5,210 s, does not lock at ss (the H half reads short) and leaves every rising edge 184 to 186 ps late at ff, in about 2,000 s at each. That does not fit CI's 220 CPU-minutes beside the other benches, so CI runs the specification's two runs. The transistor half, ten cycles started in lock, was first run at 20 ps. The locked start at 10 and 5 ps then showed that 20 ps is not converged either: its edges lie 6 to 7 ps late at tt and about 14 ps late at ff (doc/failures/loop-step-20ps.md). The bench now runs at 10 ps (8 ps at ff) with bypass on and the current and voltage tolerances at 0.1 nA and 10 µV, within 1.8 ps of a 5 ps run at tt and 2.0 ps at ff on the same codes, in 1,204 and 1,404 s, and shows the right count and a correction of the right sign at both. The tolerances moved no edge by more than 0.34 ps at 20 ps (tt and ff). ss has no held set, and a closed-loop run at 180 MHz that would give one did not finish in the time this revision had. The ring bench's error at a quarter of its step is 2% on the step and 60 ps on the strobe margin, and the fine bench's at half its step is 0.15 to 0.30 ps.
     - make loop-reference at every corner, make loop-locked with STEP, BYPASS and LOOSE, and loop-variant, with doc/loop.md, sections Time step of the locked start and Run time of the locked start (exist, run). loop_locked bench in CI with the rows locked_count and locked_correction (exists, fails at ss). make ring-step-check (exists). make fine-sweep MAX_STEP (exists).
   * - T2
     - In CI the fine bench ran past its 25 minutes at every corner, so fine_sweep had no figure.
     - Row unjudged
     - Fixed. DRV's kit flop named xsel made signoff rename the SEL tap probes, so τ was empty and every lead ran alike; the selector is renamed. The bench runs on KLU, and CI sweeps leads 5 to 7, which find the whole sweep's worst error within 0.2 ps at every corner in 10 to 15 minutes.
     - Fine bench in CI (exists). make fine-sweep, whole sweep at each corner, recorded in doc/fine.md (exists).
   * - T3
     - A held-out loop run at tt between 115 and 142 MHz read a count of 12 for 8, caught while counter A's binary stage carried. The held target lay past the window's end, the pick never fired, and CTRL released bypass and raised lock on a set that never fired, leaving ckdll dead.
     - Dead output clock
     - Logic fixed: valid needs a window in which the set's held pick fired, and CTRL returns to bypass on every acquisition and whenever a half has no valid set. Circuit fixed for the carry: the count register is five kit latches open from two to ten buffers after the close, so a late carry reaches them, and they close 1.1 to 1.2 ns after the close at ff. No stepped window reads part of a carry at any corner. Three fixes with the binary stage on t0 failed first. The ring bench's count check now takes an n0 rise as a ring step only when n1 follows it, because a rise that the close pulls back before n1 falls leaves the taps at 010 and the count one short, which is the ring's own position; such rises are printed as cut_short_rises. At 160 MHz the L half's taps read 111 in every window: the kit flop takes a rising D up to 170 ps (ss) later than a falling one, more than a ring step, so a fall missed and the next node's rise caught made a bubble. n1 and n2 now reach their flops through an inv_1 into a dfxbp_1, and n0 keeps its flop so that its forced fall after the close stays a falling D. Windows stepped in 15 ps across a whole ring period read no 000 or 111 at any corner (make ring-taps), at the cost of one position of reach at tt and ss. The counter clear after a 2.25 ns gated time at ss still overlaps the next window and loses its first rise (ring_clear_ss).
     - Core-logic bench never-firing case, model bench miscount case and the valid-on-commit planted bug (exist). Ring bench count_errors over windows stepped across every counter wrap, ring_counts row (exists, fails at every corner on cut-short rises). make ring-wraps at tt and ff (exists, run). make loop-frequencies (exists). Ring bench tap_errors on every window, with the L half's 160 MHz windows, and make ring-taps across a whole ring period at every corner (exist, run). At 160 MHz the L half's taps read 111 in every window before the new capture, so it never loaded a set and CTRL kept ckdll on the reference through bypass (failure notes "Loop at 160 MHz: the L half never loads a set" and "Ring half: taps read 111 or 000 near the close"). make loop-frequencies at tt at a 20 ps step with the bench's tolerances (exists, run): 160 MHz on the new capture locks in 8 cycles (phase_error 9.3 ps), 130 MHz on the old capture in 8 (19.5 ps), and 110 MHz on the old capture in 17 with its rising edges 88 ps late at D = 0 and F = 0 (ring_k_rules), doc/loop.md, Other reference frequencies.
   * - T4
     - The kit's standard-cell SPICE has no junction areas. With the kit cells' own layout capacitance the ring half at ss loses its reach, six picks fail and the strobe lands 616 ps into the next window.
     - Margins on light loads
     - Fixed for the loads: every kit cell in signoff/estrel.toml carries parasitics = "c", so every bench runs on the extracted cells. The ss margins are not restored yet.
     - Every bench in CI (exists). ring_reach at ss (fails).
   * - T5
     - Wire-load estimates were three to six times lighter than the kit's metal, and ck, ckb, gate_h and gate_l carried almost none.
     - Margins on light loads
     - Fixed. doc/core.md sketches the core's floorplan, and every net between blocks and inside the ring half carries a load from its length. The size comments of fine_ckbuf, bbpd_mutex, ring_inv and the pick drivers are corrected. The core's outputs to the logic carry 20 fF (ring, 150 µm) and 22 fF (TDC words and SAR bits, 170 µm) in estrel_core and in the ring and fine benches. On the ring half they cost 118 to 288 ps of strobe margin (ring bench on 80b05c0). On REPL2 the SAR bits' wire slows their own steering of the next unit, so the fine bench in CI on e7cecea read F = 0 at every lead at tt and ff (repl2_sar_wire, not fixed yet).
     - Ring, fine and model benches on the new loads (exist).
   * - T6
     - The replica pin load cpin was an ideal capacitor inside the IP.
     - Not the kit's device
     - Fixed. It is the kit's MIM capacitor, 4.56 µm square (44.6 fF). Against the ideal capacitor the replica path's edges moved by 0.3 ps or less.
     - Fine and model benches (exist).
   * - T7
     - The clk_half divider had no reset, and BIAS takes far longer from rest than the first write that CTRL accepts. In the divider's other start state the loop locked 13.2 cycles after enable.
     - Start-up untested
     - Fixed in the logic and REFBUF. The divider resets from rst_n. From rest, vbp comes within 1% at 264.5 ns (tt), 363.6 ns (ss) and 184.8 ns (ff), so CTRL ignores writes for 48 clk_half edges after its synchronizer (500 ns at 200 MHz) and shows ready in STATUS. The loop deck starts BIAS at its operating point and forces the hold-off to its end. No transistor run starts BIAS from rest with CTRL and the rings together.
     - make bias-start with doc/core.md, section Start-up (exists). CTRL bench hold-off case and the hold-off planted bug (exist).
   * - T8
     - A later reading found six document statements claiming more than the runs show (range flag trip points, crossings, ff's 24 positions, drift in lock and hold, reset release, ring_flags at ss).
     - Users misled
     - Documents corrected.
     - None; documents only.
