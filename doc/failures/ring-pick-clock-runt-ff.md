# Ring half: period-0 picks a period late at ff

## What failed

At ff_125C_1v89 the ring bench counts one pick error in every run: a pick whose target lies in period 0 fires one ring period late. In the runs of the lean pick it was tap 4 in period 0 (transition 4), on the held pick in one window and on the live pick in another (842 and 860 ps against a mean of about 490 ps). Earlier revisions showed the same on tap 6 in period 0.

## Cause

In a probe run (lean pick, keeper from the buffered pick) the period enable had risen 164 ps before the pick flop's clock edge, so the enable was not late. The clock itself was a runt: pclk peaked at 1.07 V on the first low pulse of n0, where later pulses reached 1.72 to 1.81 V. pclk is a nand3_1 driving the TSPC flop's four clock gates, and at ff its edges take most of the three ring steps that a tap edge lasts. The first pulse of a window is the narrowest (the first n0 high time is longer than the later ones, the first low time shorter), so only a target in period 0 is lost, and the flop then fires on the same tap one period later.

## What was tried

A second nand3_1 in parallel on pclk (m = 2) with a clkbuf_16 on the held pick made the picks slower (held pick 510 ps against 464 ps at ff, 786 against 764 at ss, probe runs) and still lost a period-0 pick at ff (tap 6), so it was not kept.

## Still open

The tap mux needs sharper pclk edges without moving pclk earlier against the enables: the tap-1 enable (ef on n2 falling) reaches the pick flop only 4 to 28 ps ahead of pclk at ff in the same probe runs. Note that the ring bench runs with a largest time step of 0.2 ns, and ngspice took steps of about 40 to 60 ps at ff, which is coarse against 200 ps pulses. The figures near these edges are therefore rough.

## With the taps sampled after two inverters

The capture change (failure note "Ring half: tap capture lost the last transition at ss") moved one capture clock load off the gate pin and nothing on the pick path. In its runs at ff the two tap-4 picks in period 0 took 476 and 495 ps, on their own transition, while at ss the live pick of a period-0, tap-6 target in the stepped series took 882 ps against 816 ps in the run of the old capture on the same head, which the bench counts as a pick error. With a kit buffer as the capture clock the same ss pick took 884 ps. The first-pulse runt is still there, and which pick it slows or moves depends on small changes of the gate pin's load and of the bias state. A fix must widen the first pclk pulse or sharpen its edges, as above.
