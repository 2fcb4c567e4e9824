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
| Lock from enable at 200 MHz | ≤ 8 cycles | 8 | 8 | 8 | model fitted at the corner to schematic blocks, `model` bench in CI's `signoff run` |
| Static phase error at 200 MHz | ≤ 40 ps | 2.2 ps | 4.3 ps | 3.8 ps | the same model runs |
| Relock after a 100 to 200 MHz step | ≤ 10 cycles | 8 | 8, run failed (see below) | 8 | the same model runs (row relock_model) |
| Relock after a 400 ps phase step | | 1 cycle | | 1 cycle | the same model runs |
| Ring step s | | 85 ps | 127 ps | 64 ps | schematic, `ring` bench |
| Supply sensitivity of the ring, d ln T / d ln V | ≤ 1.8 (plan) | -1.52 | -1.82 | -1.32 | schematic, `ring` bench |
| Positions at 200 MHz, 45% | ≥ k + 2 = 16 | 25 | 16 | 34 | schematic, `ring` bench |
| Counter headroom at 100 MHz, 55% | ≥ 1 count | 20 | 24 | 16 | schematic, `ring` bench |
| Tap to pick delay | | 425 ps | 598 ps | 354 ps | schematic, `ring` bench |
| t_in + SEL, MIX, COMB and DRV at minimum | | 486 ps | 673 ps | 386 ps | schematic, bench/fine_path.sp |
| SEL step τ / MIX step | | 86 / 10.3 ps | 132 / 16.0 ps | 65 / 7.8 ps | schematic, bench/fine_path.sp |
| MIX worst step error | 5 ps (plan's budget) | 10.0 ps | 12.1 ps | 7.1 ps | schematic, bench/fine_path.sp |
| TDC code errors over 32 gaps | | 0 | 0 | not run | schematic, bench/repl.sp, L half |
| SAR worst residual | | no valid figure | 68.6 ps | not run | schematic, bench/repl.sp, L half |
| Logic bench failures (Verilator, Icarus, unknowns after reset) | 0 | 0, 0, 0 | | | RTL, `logic` bench |
| Closed loop on transistors | lock ≤ 8 cycles | not run to lock | | | schematic, bench/loop.sp: about 5,000 transistors in the analog core, and a 25 ns run at tt did not finish in 30 CPU-minutes; see doc/loop.md |

k = 14, from the costing in doc/costing.md. The model rounds its lock time to the nearest cycle, where the loop's measurement (bench/edges.py) counts the cycle that holds the rise of `lock`, so the model's 8 may read 9 by that count. At ss the model run stops on its own assertion after a 400 ps phase step that comes early (the edges stay over 40 ps off), so signoff takes no figure from that run; the cause is not found yet. The `ring`, `model` and `logic` figures are from a CI run of `signoff run signoff/estrel.toml` on this revision, whose whole .ci/run took 18 minutes on 8 cores (the spec check 730 s of it, with the `ring` bench at about 11 CPU-minutes a corner and the `model` bench at about 6). The fine-path and replica figures are from their design benches (bench/fine_path.sp, bench/repl.sp) run through `signoff sim` while the blocks were designed; they are not in CI yet. The loop rows, the ripple, fine, duty and jitter rows, the agreement of model and transistors, and the OpenROAD flow are not met yet and stand in signoff/pending with their reasons.

## Set-up and use

The project needs the tools of this machine's kind (ngspice with XSPICE and d_cosim, xschem, Yosys with read_slang, Icarus Verilog, Verilator, the SKY130 kit under PDK_ROOT) and the sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds everything and runs the main job: the closed loop at tt on transistors (bench/loop.sp) |
| `make test` | installs the Python packages, builds everything and runs the tests |
| `bash .ci/run` | what CI runs: the tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make model` (the real-number model around the real logic), `make logic-bench`, `make core-logic-timing`, `make model-steps` (phase steps of 300 to 500 ps).

## Layout of the repository

`xschem/` leaf cells, `spice/` one block a file above them, `rtl/` CTRL and the core logic, `model/` the real-number models, `bench/` ngspice decks, fit scripts and measurements, `tb/` the logic benches, `flow/` synthesis of the core logic, `signoff/` configuration and pending list, `doc/` design notes, `tests/` tests and their cases.
