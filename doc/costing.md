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

## With the pick's real loads

The figures above took t_pick from a ring half whose picks drove one ring_inv and 2 fF. In the chip the held pick drives the main SEL and the live pick the SELs of both replica lines, and the pick flop alone is far too weak for them, so each pick now leaves through a kit clock buffer. The `ring` bench (bench/ring.sp, schematic, `signoff sim signoff/estrel.toml ring --corner NAME`) drives the half from REFBUF with its real loads and loads the picks with real `sel` subcircuits. Its figures:

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| ring step s (ps) | 87.5 | 130.1 | 65.9 |
| t_first (ps) | 145 | 223 | 89 |
| t_pick, held pick mean (ps) | 562 | 795 | 492 |
| t_pick, live pick mean (ps) | 581 | 822 | 511 |
| positions at 200 MHz, 45% | 23 | 15 | 33 |

The ff mean includes two picks that fired a period late. The step is longer than in the block runs because three SELs now share vbn and vbp and kick them when their picks fire.

Putting the held pick delay in place of the old t_pick, and keeping the other terms of D0 from the block runs (t_in and t_gate were not measured again after REFBUF's gates went to nand2_4), gives:

| At k = 14 | tt | ss | ff |
|---|---|---|---|
| D0 (ps) | 1088 | 1518 | 910 |
| low end, k ≥ | 14.0 | 13.1 | 15.6 |
| high end, k ≤ | 16.7 | 16.3 | 17.9 |
| low-end margin beyond the 50 ps (ps) | 0 | 123 | -103 |
| high-end margin beyond the 50 ps (ps) | 235 | 300 | 258 |
| reach, positions less (k + 2) | 7 | -1 | 17 |

No k now meets all three rules: ff needs k ≥ 16, and ss reaches only k ≤ 13. k = 14 misses the low end at ff by about 100 ps, meets it at tt with nothing to spare, and misses the reach at ss by one position. The pick path at ff would have to lose about 100 ps, or the ring at ss gain two positions, for k = 14 to hold with one spare position.

We tried a faster tap mux (nand3_2 into the pick flop) and a wider pick flop. The flop's clock then came earlier against the period enables, and picks were missed at ss and ff, so both were taken back. The enables leave almost nothing to spare at ff today: in one missed pick of a probe run the compare rose 27 ps after the counter's n0 clock, and the enable flop, clocked one kit buffer later, did not catch it.

Note that t_first does not enter the low-end and high-end rules. The position and the pick both count transitions from the window's first edge, so t_first cancels between them. What does enter is the time from the last captured transition to the close (the capture flops' setup and the collapse of the ring) and REFBUF's skew of the gate against the pin. The rules above leave both out. Since the taps are sampled two inverters after the close, the first term is within about 35 ps of zero at every corner in the ring bench, where the capture on the gate pin had sampled 75 to 130 ps before the close at ss and 30 to 40 ps before it at ff (ring note, section Results).

## What this leaves

- With real loads and the capture at the close, k = 14 misses the low end at ff by about 50 ps, and k = 15 misses the reach at ss by one position (ring note, section Choice of k).
- The crossings (slow-hot, fast-cold, fast-hot at 1.71 V) are not costed yet.
- The block figures come from block runs at each corner. The ring bench prints the positions, pick delays and headroom from its own runs and holds ring_reach with this k.
