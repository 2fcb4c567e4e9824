# The closed loop on transistors

bench/loop.sp holds the whole DLL at 200 MHz and 50% duty. The DLL is its own top-level netlist (spice/estrel.sp): the analog core (spice/estrel_core.sp with REFBUF, BIAS, both ring halves, the strobe lines, the main SEL and MIX of each half, the replica lines with their TDC and tunable delay units, COMB and DRV), the kit buffers that carry the logic's outputs into the core, and the lock and ref_fault pins (spice/lock_pin.sp). The reference comes from a 50 Ω source with 50 ps edges and a 20 fF pad load, and ckdll drives 50 fF.

The logic runs as RTL in one Icarus process under ngspice's d_cosim: CTRL, a scripted register host that writes en with mode track on the first clk_half edge that CTRL accepts (the third after reset), and both halves' core logic. Each group of logic outputs leaves through an XSPICE digital buffer whose delay is the latest clock-to-output time that STA gives for that group at the run's corner (flow/core/cosim_delay.txt), and tests/test_loop_delays.py holds the deck's delays equal to that table.

## Start state and solver

- The run uses KLU, which costs about 2.65 times less a time point than the default solver. KLU cannot find the operating point once d_cosim is in the deck, so the run starts from `uic`: the core supply charged, BIAS at its operating point of the corner (taken from a bias-only operating point at tt, ss and ff and typed into the deck), every other node at 0 V, and reset held.
- BIAS alone takes 25 to 60 ns to start with every starved stage on it, which is why it is preset. A first try that ramped the supply left vbp thrown above the rail through its decoupling capacitor and BIAS off, so no ring ran (doc/failures/loop-bias-preset.md).
- trtol stays at 7 (`.options xtrtol=7`), only the measured nets are saved, and the largest step is 100 ps. An earlier version with the step limited to 5 ps by `.tran`'s default ran 200 time points a ns and did not finish 120 ns in 88 CPU-minutes with the default solver.

## Run at tt

One 110 ns run at tt through `signoff sim`, with rst_n released at 2 ns (the deck now releases it at 0.5 ns, one clk_half period earlier, so that 16 cycles fit), took 19 CPU-minutes and 6.6 GB for about 9,000 MOSFETs and 51,768 equations, with 3,706 time points of which 665 were rejected. We read its waveform:

- run rises 0.9 ns after the enabling clk_half edge at 31.3 ns. Both rings open and close their windows from the next phase, the live picks fire from 48 ns (H) and 50 ns (L), valid_l rises at 63.7 ns and valid_h at 76.1 ns.
- bypass falls at 77.1 ns, in a low phase, and ckdll moves from the buffered reference (240 ps late) to the combiner with no runt. lock rises at 82.3 ns, 10.2 reference cycles after the enabling edge, against 8.
- From then on the rising edges sit -22 to +3 ps from the reference's and the falling edges +28 to +49 ps. The falling edges, launched from the H half, miss 40 ps by up to 9 ps.
- The supply draws 4.7 mW while the rings are still gated before enable, 11.6 mW during acquisition and 10.2 mW locked with the replicas idle, against 5 mW. The standing 4.7 mW is not traced yet.
- ngspice printed six "time reversal" errors from the Icarus shim. d_cosim cannot abandon a time step, and when the analog solver rejects a step after the logic has run ahead, the logic is called with an earlier time. The logic's inputs in those steps differ by picoseconds, but signoff voids a run that prints an error, so the run gives no signoff figure and the loop bench stays out of signoff/estrel.toml. `make loop` runs it at tt.

The measurement (bench/loop_figures.py) counts 16 cycles from the enabling edge, so the deck runs to 110 ns. Run on this waveform with 15 cycles (the run was one cycle short), it gives lock_cycles = 16, the run's length plus one, because falling edges after lock lie more than 40 ps off, and phase_error_ps = 120.6, because lock came so late that the last 8 cycles still hold bypass edges. It also counts two runt pulses, both from the power-up of the `uic` start before the reference's first edge. The edge figures above were read edge by edge from the same waveform.

## Runs at ss and ff

doc/plots/loop_lock.png shows the edge offsets of the three runs and where lock rises. doc/plots/loop_lock.py writes it from the runs' waveform files, which are not committed.


The deck as committed (rst_n released at 0.5 ns, enable on the clk_half edge at about 21 ns) ran 110 ns at ss and ff, each in about 18 CPU-minutes and 6.6 GB, and each printed time-reversal errors (4 at ss, 16 at ff).

- ff: bypass falls at 66.8 ns and lock rises at 72.0 ns, 10.1 cycles after the enabling edge, so the measurement reads lock_cycles = 11 against 8. After the switch every edge lies within 40 ps: rising edges -27 to +5 ps, falling edges -8 to +9 ps. The supply draws 17.4 mW over the last 8 cycles.
- ss: both halves raise short in their first windows (H at 42 ns, L at 39.6 ns), because the window at 200 MHz holds 15 positions against the 16 that k = 14 needs (ring bench, reach -1). CTRL restarts acquisition, valid_l rises only at 105 ns, and the output is still in bypass at 110 ns.

## Why the logic is RTL in this run

The synthesized core logic is about 850 kit cells and 7,800 transistors a half. In the loop it would nearly double the device count and the memory, which is already over the 6 GB a run may use, so the logic is checked on transistors in its own bench and by STA, and the loop uses the RTL with STA's delays.
