# Costing of the fine path and the choice of k

The pick fires on transition P − k of the window, and the fine path (SEL and MIX) adds what is still needed to land the output edge on the reference's next edge at the pin. k is fixed, so it must satisfy three rules at every corner. We took every delay from the schematic at each corner with `bench/model_fit.py` (the `model` bench's fit step, run by `signoff sim signoff/estrel.toml model --corner NAME`), not from the plan's Liberty estimates.

## Delays at the corners

D0 is the fixed delay from the reference pin to the output pin, less the ring's own time: t_in (REFBUF) + t_gate (ck to the ring gate) + t_pick (tap edge to the pick flop's output, through the tap mux) + SEL and MIX at their minimum + COMB + DRV into 50 fF.

| Figure (ps) | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| ring step s | 85.3 | 127.7 | 63.9 |
| t_first | 130.0 | 207.0 | 88.0 |
| SEL step τ | 86.9 | 132.8 | 65.8 |
| t_in | 105.3 | 126.4 | 93.9 |
| t_gate | 47.4 | 56.9 | 43.8 |
| t_pick | 416.2 | 587.0 | 346.0 |
| SEL minimum | 80.2 | 131.3 | 60.3 |
| MIX minimum | 112.8 | 173.8 | 68.6 |
| COMB | 52.3 | 73.5 | 41.0 |
| DRV | 127.5 | 161.9 | 110.6 |
| D0 | 941.7 | 1310.7 | 764.4 |

The pick is the largest single term. Its tap mux (an inverter, an XOR for polarity and a NAND-NAND selector into a TSPC flop) and the 17 µm of SEL input gate that the pick drives cost about five ring steps.

## Rules

The fine delay needed is k·s + r − D0, where r in [0, s) is where the reference edge falls within the last step. The held position may be one off either way, which moves it by s. With 50 ps of margin at each end:

- low end: (k − 1)·s ≥ D0 + 50 ps
- high end: (k + 2)·s ≤ D0 + (6 + 7/8)·τ − 50 ps
- reach: the fewest positions at 200 MHz and 45% duty, P = floor((2.25 ns − REFBUF's duty skew − t_first) / s) + 1, must be at least k + 2

| Bound on k | tt | ss | ff |
|---|---|---|---|
| low end, k ≥ | 12.6 | 11.7 | 13.7 |
| high end, k ≤ | 15.5 | 15.0 | 16.3 |
| reach, P at 200 MHz 45% | 25 | 16 | 34 |

Only k = 14 meets all three at every corner (plots/costing_k.png, written by plots/costing_k.py), so the core logic is built with K_PICK = 14. Its margins are:

| Margin at k = 14 | tt | ss | ff |
|---|---|---|---|
| low end (ps, beyond the 50) | 117 | 300 | 17 |
| high end (ps, beyond the 50) | 125 | 130 | 144 |
| spare positions at ss, 200 MHz, 45% | | 0 | |

The plan's k = 11 fails the low-end rule at tt and ff, as the second review found (S6). With k = 11 the edge lands up to about 125 ps late at ff, and 90 ps late at tt, when the held position is one above.

## What this leaves

- ss has no spare position at 200 MHz with 45% duty. The pick path is the place to win one back: about 590 ps at ss, five ring steps.
- ff has 17 ps of low-end margin beyond the 50. A faster pick gains there too.
- The crossings (slow-hot, fast-cold, fast-hot at 1.71 V) are not costed yet.
- These figures come from block runs at each corner. The ring bench (`bench/ring.sp`) prints the positions and headroom from its own runs and holds ring_reach with this k.
