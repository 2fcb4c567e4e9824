# Estrel

Estrel is a fast-locking all-digital DLL for the DRAM PHY of a system on chip, on SKY130 at 1.8 V (±5%, -40 to 125 °C). It takes a 100 to 200 MHz reference of 45 to 55% duty cycle and returns a clock of the same frequency whose edges line up with the reference's, pin to pin. It follows the phase-tracing delay unit of Hsieh et al., "A 6.7 MHz to 1.24 GHz 0.0318 mm2 Fast-Locking All-Digital DLL Using Phase-Tracing Delay Unit in 90 nm CMOS" (IEEE JSSC, 2016), Sections II and III.

Two NOR-gated ring oscillators run, one while the reference is high and one while it is low, and their counted transitions replace a long delay line. Each output edge is launched from the ring that ran through the half cycle before it, so the rising and falling edges are traced separately and the input duty cycle is kept. A selector of the ring's own starved stage, an eight-step phase mixer and a latching combiner rebuild the edges. Two replica lines per half set the selector and mixer codes open-loop.

```
 ckref ─> REFBUF ─┬─ ck ─> RING_H (runs while ck high) ─┬─ held pick ─> SEL_H ─> MIX_H ─┐
                  │                                     └─ live pick ─┐                 ├─> COMB ─> DRV ─> ckdll
                  │        RING_L (runs while ck low)  ─┬─ held pick ─> SEL_L ─> MIX_L ─┘
                  │                                     └─ live pick ─┤
                  │   REPL1: SEL, MIX at minimum, COMB, DRV, REFBUF copies ─> TDC ─> D
                  │   REPL2: SEL at D, MIX at minimum, same copies ─> 3 TDUs and detectors ─> F
                  │   core logic per half: position, edge selection, D and F, bank (position, D, F)
                  │   BIAS: supply-independent bias for rings, SEL, TDC and TDU lines
                  └─ clk_half (÷2) ─> CTRL (SystemVerilog): sequencer, modes, flags, registers
```

The design notes are in doc/: the nets between blocks (doc/core.md), each block (ring.md, fine.md, repl.md, core_logic.md, ctrl.md, model.md), the costing of the fine path (costing.md), the measurements (measurements.md), the design review (design_review.rst) and the design failures met so far (doc/failures/).

## Results

Every figure names the run that made it and whether it comes from the schematic (transistor netlists with junction areas and wire loads from the floorplan in doc/core.md, kit cells on their own layout's extracted capacitance) or the model. Nothing is drawn yet, so no figure comes from an extracted layout. Rows not met, and parts not built, are listed in signoff/pending.

The fine and locked-start rows come from CI's clean-clone `signoff run` of commit e7cecea, and the model and logic rows from CI of 32965e0; e7cecea's CI ran those benches again, and its model figures are not copied here. The ring rows come from the `ring` bench at each corner through `signoff sim` on the deck of this revision, with the new tap capture and the stepped windows aimed at the slower ring's wraps (doc/ring.md, section Ring bench on this revision). CI repeats every bench on every landing. The closed loop on transistors is not in CI. At 20 ps without bypass it takes 5,210 s at tt and about 2,000 s at ss and ff, and even that step leaves its edges 6 to 14 ps late (doc/loop.md, Time step of the locked start), so CI runs the specification's two runs in its place: the locked start on transistors (`loop_locked` bench at 10 ps, 8 ps at ff, with bypass on, 20 to 24 minutes a corner, within 2 ps of a 5 ps run at tt and ff) and the settling run on the model (`model` bench). The closed-loop figures below come from make targets run outside CI at 20 ps (doc/loop.md, design review T1).

| Figure | Limit | tt | ss, -40 °C, 1.71 V | ff, 125 °C, 1.89 V | Source and run |
|---|---|---|---|---|---|
| Lock from enable at 200 MHz, transistors (loop's count) | ≤ 8 cycles | 8: lock rises 7.2 cycles after the enabling edge | no lock: the H half's windows read short and CTRL keeps bypass | 17: lock rises 7.1 cycles after the enabling edge, but no edge comes within the limit | schematic, closed loop, `make loop-reference` (20 ps, bypass off), tt on d514036 (5,210 s), ss and ff on eeadbac (1,953 and 2,013 s), all before the count latches |
| Static phase error, last 8 cycles | ≤ 40 ps | 37.2 ps: rising edges 36.7 to 37.8 ps late, falling edges 5.2 to 7.5 ps late | 387.5 ps (bypass) | 185.3 ps: rising edges 184 to 186 ps late at D = 0, F = 0 | the same runs |
| Power at 200 MHz, last 8 cycles | ≤ 5 mW | 13.34 mW | 9.49 mW (bypass) | 18.25 mW | the same runs; by block in doc/power.md (revision before the layout capacitance) |
| Locked start: windows off the held position, correction | 0, right sign | 5 of 16 (sets typed before the new tap capture: L reads 24 for 25), F of L 2 to 0, edges +75.0 to -3.2 ps | no held set (no lock at ss), the run stops | 10 of 17 (34 for 35), F of L 2 to 0, edges +220.0 to +181.1 ps | schematic, transistor half of the two runs, `loop_locked` bench in CI on e7cecea, 10 ps (tt, 1,176 s) and 8 ps (ff, 1,366 s), bypass on, abstol 1e-10, vntol 1e-5 |
| Locked start: phase error (last 2 cycles), power (cycles 3 to 10) | ≤ 40 ps, ≤ 5 mW | 3.2 ps, 13.73 mW | | 181.1 ps, 19.26 mW | the same runs; before the new tap capture `make loop-locked` gave 30.3 ps at tt (10 ps) and 169.5 ps at ff (8 ps) on the held positions |
| Ring step s | | 98.1 ps | not printed (ss has fewer than 7 n0 rises in its 5.5 ns window) | 73.3 ps | schematic, `ring` bench |
| Positions at 200 MHz, 45% (reach counts) | ≥ k + 2 = 16 (≥ 0) | 22 (6) | 14 (-2) | 24, a misread one ring period short, because the close clips counter B's clock (ring_parity_close) | schematic, `ring` bench with REFBUF, the clock and pick loads of the floorplan, SEL on the picks and 20 fF on every output to the logic |
| Counter headroom at 100 MHz, 55% | ≥ 1 count | 21 | 25 | 18 | schematic, `ring` bench |
| Counts that the ring did not make, windows stepped across the wraps | 0 | 0 of 43 | 3 of 43 | 0 of 43 | schematic, `ring` bench (ring_counts); 11, 5 and 8 windows end on a wrap; the ss errors are two windows after a 2.25 ns gated time and one wrap 95 ps before the close that counter A missed |
| Held pick delay, mean and worst | | 687 and 726 ps | 1,024 and 1,852 ps | 645 and 950 ps | schematic, `ring` bench |
| Pick errors | 0 | 0 | 7 | 1 | schematic, `ring` bench |
| Taps that read 000 or 111 | 0 | 0 of 45 | 0 of 45 | 0 of 45 | schematic, `ring` bench with the L half's 160 MHz windows; `make ring-taps` across a whole ring period reads none either |
| Strobe margin to the next window, 200 MHz, 55% | > 0 | 156 ps | -888 ps | 534 ps | schematic, `ring` bench |
| Fine sweep worst static error | ≤ 40 ps | 43.9 ps | 49.7 ps (at 100 MHz) | 22.5 ps | schematic, `fine` bench in CI on e7cecea, leads 5 to 7 at a 10 ps largest step; F = 0 at every lead at tt and ff, because the SAR bits' new wire load slows their steering (repl2_sar_wire); 20.3, 49.5 and 7.8 ps before it |
| Model, steady phase error after lock | ≤ 40 ps | 44.0 ps, the bench stops on its assertions | no figure, the ring fit finds no pick | 58.8 ps, the bench stops on its assertions | model fitted at the corner, `model` bench |
| BIAS from rest, vbp within 1% | before the first accepted write | 264.5 ns | 363.6 ns | 184.8 ns | schematic, `make bias-start`; CTRL holds off its first write for 48 clk_half edges (500 ns at 200 MHz) |
| Core logic setup / hold slack, 200 MHz, 5% derate | ≥ 0 | | +0.153 / +0.190 ns (ss_n40C_1v60 Liberty) | +1.301 / +0.128 ns (ff_100C_1v95) | OpenSTA on the synthesized and sized netlist, `make core-logic-sta` |
| CTRL setup / hold slack | ≥ 0 | | +1.076 / +0.090 ns | +3.941 / +0.029 ns | the same |
| Logic bench failures (Verilator, Icarus, unknowns after reset) | 0 | 0, 0, 0 | | | RTL, `logic` bench |

k = 14, from the costing in doc/costing.md. On the floorplan loads no fixed k meets the fine-path rules: at tt the fine path's minimum already lands the loop's rising edges 30 ps late at D = 0 and F = 0 (37 ps at a 20 ps step) and the fitted model's 44 ps late, while ss has one position too few at k = 14. The ripple, duty and jitter rows, the agreement of model and transistors, and the OpenROAD flow are not built yet and stand in signoff/pending with their reasons.

## Set-up and use

The project needs the tools of this machine's kind (ngspice with XSPICE and d_cosim, xschem, Yosys with read_slang, Icarus Verilog, Verilator, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds everything and runs the main job: the closed loop at tt on transistors at the reference step (`make loop-reference`, about an hour on one core and 5.4 GB) |
| `make test` | installs the Python packages, builds everything and runs the tests |
| `bash .ci/run` | what CI runs: the tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make model` (the real-number model around the real logic), `make logic-bench`, `make core-logic-timing`, `make model-steps` (phase steps of 300 to 500 ps), `make loop-power` (the loop's supply power by block, doc/power.md), `make loop-variant`, `make loop-locked` and `make loop-frequencies` (the loop at other steps, started in lock, and at 110, 130 and 160 MHz, doc/loop.md), `make fine-sweep` (the fine bench's whole sweep, doc/fine.md), `make ring-wraps` and `make ring-step-check` (the ring bench with every wrap stepped, and at a quarter of its step, doc/ring.md), `make bias-start` (BIAS from rest, doc/core.md).

## Layout of the repository

`xschem/` leaf cells, `spice/` one block a file above them, `rtl/` CTRL and the core logic, `model/` the real-number models, `bench/` ngspice decks, fit scripts and measurements, `tb/` the logic benches, `flow/` synthesis of the core logic, `signoff/` configuration and pending list, `doc/` design notes, `tests/` tests and their cases.
