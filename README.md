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
| Lock from enable at 200 MHz, transistors | ≤ 8 cycles | not met: lock rises 10.2 cycles after the enabling edge, and with falling edges up to 49 ps off the measurement reads 16 (the run's length plus one) | no lock: short rises in both halves (15 positions), reads 17 | 11 (lock rises 10.1 cycles after the enabling edge) | schematic, bench/loop.sp by `make loop`; the run printed six d_cosim time-reversal errors, so signoff voids it (doc/loop.md) |
| Output edges after lock, against the reference | ≤ 40 ps | rising -22 to +3 ps, falling +28 to +49 ps | still in bypass at 110 ns | rising -27 to +5 ps, falling -8 to +9 ps | the same loop run |
| Power at 200 MHz, locked, replicas idle | ≤ 5 mW | 10.2 mW (4.7 mW before enable) | | | the same loop run |
| Loop run cost, 110 ns | ≤ 25 CPU-min, 6 GB | 19 CPU-min, 6.6 GB | 19 CPU-min, 6.6 GB | 19 CPU-min, 6.6 GB | the same loop runs, one thread each |
| Lock, model, loop's count | | 9 | 9 | 9 | model fitted at the corner, `model` bench in CI's `signoff run` |
| Relock after a 100 to 200 MHz step, model | ≤ 10 cycles | 9, run stops on its own assertions | 9, run stops on its own assertions | 9 | `model` bench in CI's `signoff run` |
| Static phase error, model | ≤ 40 ps | 25.8 ps | 32.6 ps | 15.9 ps | `model` bench in CI's `signoff run` |
| Ring step s | | 87.5 ps | 130.1 ps | 65.9 ps | schematic, `ring` bench |
| Positions at 200 MHz, 45% (reach counts) | ≥ k + 2 = 16 (≥ 0) | 23 (7) | 15 (-1) | 33 (17) | schematic, `ring` bench with REFBUF, real clock loads and SEL on the picks |
| Counter headroom at 100 MHz, 55% | ≥ 1 count | 20 | 24 | 0 in CI (first window not cleared), 17 in design runs | schematic, `ring` bench in CI's `signoff run` |
| Held pick delay, tap to pick | | 562 ps | 795 ps | 492 ps | schematic, `ring` bench |
| Strobe margin to the next window, 200 MHz, 55% | > 0 | 703 ps | 59 ps | 974 ps | schematic, `ring` bench |
| MIX error against the line to the next tap | 5 ps (plan's budget) | 2.4 ps | not kept | 1.8 ps | schematic, `fine_path` bench, after the SEL decoder fix |
| Fine path minimum delay, rise / fall | | 371 / 355 ps | 529 / 502 ps | 283 / 274 ps | schematic, `fine_path` bench |
| Fine sweep worst static error | ≤ 40 ps | 47.4 ps | 58.5 ps (at 100 MHz) | 49.1 ps | schematic, `fine` bench in CI's `signoff run` |
| Core logic setup / hold slack, 200 MHz, 5% derate | ≥ 0 | | +0.134 / +0.190 ns (ss_n40C_1v60 Liberty) | +1.436 / +0.128 ns (ff_100C_1v95) | OpenSTA on the synthesized and sized netlist, `make core-logic-sta` |
| Logic bench failures (Verilator, Icarus, unknowns after reset) | 0 | 0, 0, 0 | | | RTL, `logic` bench |

k = 14, from the costing in doc/costing.md; with the real loads of the ring bench no fixed k meets all three fine-path rules yet (ss allows at most 13, ff needs at least 16). The loop figures come from one run of bench/loop.sp at each corner through `signoff sim`, outside CI, whose waveforms were read (doc/loop.md); each run printed d_cosim time-reversal errors, so signoff voids it. The `ring`, `model`, `fine`, `fine_path` and `logic` figures are from their benches through `signoff sim` while the blocks were designed, except where a row names CI. The `ring`, `model`, `fine` and `logic` benches also run in CI's `signoff run`; signoff runs no bench that no row uses, so `fine_path` runs only by `signoff sim`. The loop, ripple, duty and jitter rows, the agreement of model and transistors, and the OpenROAD flow are not met yet and stand in signoff/pending with their reasons.

## Set-up and use

The project needs the tools of this machine's kind (ngspice with XSPICE and d_cosim, xschem, Yosys with read_slang, Icarus Verilog, Verilator, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds everything and runs the main job: the closed loop at tt on transistors (bench/loop.sp, about 20 CPU-minutes and 6.6 GB) |
| `make test` | installs the Python packages, builds everything and runs the tests |
| `bash .ci/run` | what CI runs: the tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make model` (the real-number model around the real logic), `make logic-bench`, `make core-logic-timing`, `make model-steps` (phase steps of 300 to 500 ps).

## Layout of the repository

`xschem/` leaf cells, `spice/` one block a file above them, `rtl/` CTRL and the core logic, `model/` the real-number models, `bench/` ngspice decks, fit scripts and measurements, `tb/` the logic benches, `flow/` synthesis of the core logic, `signoff/` configuration and pending list, `doc/` design notes, `tests/` tests and their cases.
