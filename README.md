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

Every figure names the run that made it and whether it comes from the schematic (transistor netlists with junction areas and estimated wire loads) or the model. Nothing is drawn yet, so no figure comes from an extracted layout. Rows not met, and parts not built, are listed in signoff/pending.

| Figure | Limit | tt | ss, -40 °C, 1.71 V | ff, 125 °C, 1.89 V | Source and run |
|---|---|---|---|---|---|
| Lock from enable at 200 MHz, transistors (loop's count) | ≤ 8 cycles | 8: lock rises 7.2 cycles after the enabling edge, every edge after lock within 19 ps | 17: lock rises 7.4 cycles after the enabling edge, two rising edges after lock 40 ps early | 9: lock rises 8.1 cycles after the enabling edge, every edge after lock within 23 ps | schematic, `loop` bench, design runs through `signoff sim` on this revision (doc/loop.md) |
| Static phase error, last 8 cycles | ≤ 40 ps | 10.0 ps | 24.8 ps | 7.7 ps | the same loop runs |
| Runt pulses at the output | 0 | 2, both from the power-up before the first reference edge | 2, the same | 0 | the same loop runs |
| Power at 200 MHz, last 8 cycles | ≤ 5 mW | 12.4 mW | 10.1 mW | 16.9 mW | the same loop runs; by block in doc/power.md (`make loop-power`, tt) |
| Loop run cost, 103 ns, about 7,600 MOSFET instances, 41,243 equations | ≤ 15 CPU-minutes, 6 GB | 12.6 min, 5.3 GB (9.5 min alone) | 12.8 min, 5.3 GB | 13.3 min, 5.3 GB | the same loop runs, one thread each, three side by side with the ring bench; the tt run alone on the revision before the REPL1 change |
| Lock, model, loop's count (relock after the frequency step) | ≤ 10 cycles relock | 8 (9) | 8 (9) | 49 (31), steady edges leave 40 ps; the bench stops on the model's assertion with jitter seed 10 | model fitted at the corner, `model` bench by `signoff sim` on this revision |
| Ring step s | | 87.3 ps | 129.5 ps | 65.7 ps | schematic, `ring` bench |
| Positions at 200 MHz, 45% (reach counts) | ≥ k + 2 = 16 (≥ 0) | 24 (8) | 16 (0) | 33 (17) | schematic, `ring` bench with REFBUF, real clock loads and SEL on the picks |
| Counter headroom at 100 MHz, 55% | ≥ 1 count | 20 | 24 | 17 | schematic, `ring` bench |
| Held pick delay, tap to pick | | 534 ps | 767 ps | 467 ps | schematic, `ring` bench |
| Strobe margin to the next window, 200 MHz, 55% | > 0 | 624 ps | 77 ps | 962 ps | schematic, `ring` bench |
| MIX error against the line to the next tap | 5 ps (plan's budget) | 2.4 ps | not kept | 1.8 ps | schematic, `fine_path` bench |
| Fine sweep worst static error | ≤ 40 ps | 27.0 ps | 47.2 ps (at 100 MHz) | 20.3 ps | schematic, `fine` bench at a 10 ps largest step, design runs on this revision |
| Core logic setup / hold slack, 200 MHz, 5% derate | ≥ 0 | | +0.066 / +0.190 ns (ss_n40C_1v60 Liberty) | +1.296 / +0.128 ns (ff_100C_1v95) | OpenSTA on the synthesized and sized netlist, `make core-logic-sta` |
| Logic bench failures (Verilator, Icarus, unknowns after reset) | 0 | 0, 0, 0 | | | RTL, `logic` bench |

k = 14, from the costing in doc/costing.md; no fixed k meets all three fine-path rules with the ring bench's real loads (k = 14 misses the ff low end by 50 ps, k = 15 the ss reach by one position). The loop, ring, fine and model figures above come from design runs of their benches through `signoff sim` on this revision; CI's `signoff run` runs the `loop`, `ring`, `fine`, `model` and `logic` benches at every corner and prints its own figures; signoff runs no bench that no row uses, so `fine_path` runs only by `signoff sim`. The ripple, duty and jitter rows, the agreement of model and transistors, and the OpenROAD flow are not built yet and stand in signoff/pending with their reasons.

## Set-up and use

The project needs the tools of this machine's kind (ngspice with XSPICE and d_cosim, xschem, Yosys with read_slang, Icarus Verilog, Verilator, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds everything and runs the main job: the closed loop at tt on transistors (the `loop` bench, about 10 to 13 CPU-minutes and 5.3 GB) |
| `make test` | installs the Python packages, builds everything and runs the tests |
| `bash .ci/run` | what CI runs: the tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make model` (the real-number model around the real logic), `make logic-bench`, `make core-logic-timing`, `make model-steps` (phase steps of 300 to 500 ps), `make loop-power` (the loop's supply power by block, doc/power.md).

## Layout of the repository

`xschem/` leaf cells, `spice/` one block a file above them, `rtl/` CTRL and the core logic, `model/` the real-number models, `bench/` ngspice decks, fit scripts and measurements, `tb/` the logic benches, `flow/` synthesis of the core logic, `signoff/` configuration and pending list, `doc/` design notes, `tests/` tests and their cases.
