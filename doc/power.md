# Supply power by block

The power row is taken from the closed loop at tt, over the last 8 reference cycles. It read 12.4 mW against 5 mW on the revision that this breakdown was run on, before the kit cells were simulated on their layout capacitance, and 13.16 mW on the reference run with that capacitance (doc/loop.md). To see where it goes, `make loop-power` runs a copy of the loop deck (bench/loop_power.py writes it) in which every block of the analog core takes the supply through its own 0 V source, and prints each block's mean power in three windows: before `run` rises, from `run` to `lock`, and after `lock`.

## Breakdown at tt

Schematic, one run of the copy through `signoff sim` at tt_025C_1v80 on this revision, 103 ns, table printed by `bench/loop_power.py table`. In this run the clk_half divider came out of the `uic` start in its other phase, so the enable came one reference cycle later than in the loop bench (26.35 ns), and lock rose late, at 92.35 ns (see below). The locked window is therefore only 10.6 ns long and holds a replica refresh.

| Block | Before run (mW) | Run to lock (mW) | After lock (mW) |
|---|---|---|---|
| REFBUF | 0.09 | 0.13 | 0.12 |
| BIAS | 0.29 | 0.35 | 0.36 |
| RING_H, its strobe line | 0.00 | 1.88 | 2.16 |
| RING_L, its strobe line | 0.00 | 1.94 | 2.08 |
| SEL_H, MIX_H | 0.00 | 0.11 | 0.34 |
| SEL_L, MIX_L | 0.00 | 0.05 | 0.36 |
| REPL1_H, REPL2_H | 1.99 | 3.44 | 3.78 |
| REPL1_L, REPL2_L | 2.06 | 3.51 | 3.18 |
| COMB, DRV | 0.08 | 0.09 | 0.10 |
| Sum of the blocks | 4.52 | 11.48 | 12.49 |
| Whole supply | 4.52 | 11.50 | 12.50 |

## What it shows

- The four replica lines draw about 4 mW before `run` rises, when no live pick fires. Each line's close path (the TDC's close head and its eight parallel first stages, REPL2's close inverter, the three unit fronts on the close side and their slow delays) switches on every reference edge whether the replica measures or not. This is the 4.7 mW that the loop note could not place.
- With the live picks firing, the replicas take 6.5 to 7 mW, more than half of the total.
- The two rings take about 2 mW each while they run, and BIAS 0.3 mW.
- Gating each replica's close input with the latched replica enable would save about 4 mW between refreshes and bring the locked DLL near 8 mW. The rings, selectors, BIAS and clock path alone come to about 5.3 mW, so the 5 mW row also needs a cheaper ring. Neither change is made yet.

## The run with the other divider phase

The loop bench's `uic` start leaves the clk_half divider (a kit flop without reset) in whichever state the first time steps give it. In the loop bench it comes out so that the enabling write lands at 21.33 ns and lock rises 7.2 cycles after it. In the copy above, whose only electrical change is the 0 V sources, it came out in the other state, the write landed one reference cycle later, and lock rose 13.2 cycles after the enabling edge. In that run the window counts of both halves moved from 4 to 5 ring periods between 32 and 47 ns, so the live positions moved and each half restarted its measurement once or twice (core logic waveforms of the run). The cause of the move is not traced. BIAS, which settles with a time constant of about 35 ns after the start, is the first suspect, because the enable comes only 21 to 26 ns after power-up in these runs.
