# Ring half: taps read 111 or 000 near the close

## What failed

In the loop at 160 MHz, 50%, tt the L half's taps read 111 at every posclk_l (failure note "Loop at 160 MHz: the L half never loads a set"). A three-stage ring never holds 111 or 000, so the core logic found no phase.

## Reproduction on the ring half

`make ring-taps` runs the ring bench's deck with the start window, four windows of the L half's 160 MHz lengths (3.11 to 3.14 ns at the gate pin) and windows stepped in 15 ps across one whole ring period from 3.05 ns, each after a 3.125 ns gated time (40 windows at tt, 59 at ss, 30 at ff). The deck writes n0, n1, n2, capclk and the taps, and the tap check lists every node's crossings within 300 ps of the close with the capture that took or missed them.

On the capture of the revision before (dfxtp_1 on each node, clocked two inv_2 after the close) no window read a bubble at tt (45 windows) or ss (64), but the margin was small. A falling D was taken only when the node crossed mid-supply well before the close, and a rising D even when it crossed after it:

| | tt | ss |
|---|---|---|
| latest rise caught (ps) | +62 (n1), +42 (n2) | +69 (n1), +58 (n2) |
| earliest fall missed (ps) | -52 (n1), -11 (n0) | -101 (n1), -33 (n0) |
| ring step (ps) | 96 | 143 |

A bubble 111 forms when one node's fall is missed and the next node's rise, one step later, is caught. At ss the gap between the two (170 ps) already exceeds a step (143 ps), and window 61 of the ss run missed an n1 fall 101 ps before the close while n2's rise came 77 ps after it, just outside the 69 ps that a rise was caught to. The loop deck runs at a 20 ps largest step, and its L half's windows fell inside that margin.

## Cause

The dfxtp_1 takes D through an inverter of a 0.42 µm hvt pfet and a 0.42 µm nfet, which switches far below mid-supply and pulls its output up slowly. A rising D therefore reaches the master latch early and a falling D late, and on the ring's starved edges the difference grew to about 110 ps at tt and 170 ps at ss. n1 makes it worse at ss: its fall slows as the close pulls n0 down, so n1 stays above the flop's threshold long after it has crossed mid-supply.

## What was tried

| Capture | Run | Result |
|---|---|---|
| inv_1 on each node into a dfxbp_1 (Q_N), clock as before | ring-taps deck at ff and ss | ff: no bubble in 35 windows. ss: 000 in one window of 64, because the sharp forced fall of n0 (+93 ps) now reaches the flop as a rising D and is caught, while n2's rise is not |
| the same with two more inv_2 on the flop clock | ss and ff | 000 in two windows at each corner: the capture then took the forced n0 fall (+80 ps at ff, +93 ps at ss) |
| inv_1 into an nfet pass device closed by the first clock inverter, flop two inverters later | ff | 111 in four windows of 35: the nfet charges the held node only to about 0.85 V at ff, which the flop reads either way |

The forced n0 fall passes through 000 when the ring closes in state 100, so the capture must never take it. It crossed mid-supply 70 to 117 ps after the close at ss and 71 to 82 ps after it at ff for an n0 that had been high for a step, and 23 to 60 ps after it for an n0 rise that the close cut short (which then collapses to 010, a valid state).

## Fix

n0 keeps its dfxtp_1 on the node, so its forced fall reaches the flop as a falling D and is never taken. n1 and n2 reach their flops through an inv_1 each into a dfxbp_1, whose Q_N restores the polarity. Through the inv_1 the two flops take a rise and a fall of their node within 15 to 25 ps of each other at ss and ff, so the gap between consecutive transitions that one flop misses and the next catches stays well below a step. The ring-taps deck read no bubble and no count error at ss (64 windows) or ff (35) on this capture, nor did the ring bench at ss and ff (ring note, sections Tap capture and Ring bench on this revision).

## Still open

- The fix costs the ring about 0.7 fF on n1 and n2 (2.4% on t_osc at tt, 1.3% at ff) and samples them 30 to 60 ps before the close at ss, and the ring bench read 22 positions at tt and 14 at ss, 200 MHz, 45%, against 23 and 15 before. Taking n1 and n2 from the two balancing inv_2 that already sit on them (xdm1, xdm2) gives the load back and more. One ring bench run at ss on a scratch copy read 15 positions, t_osc 822 ps, 5 pick errors and no tap error, but 4 count errors: the three windows after the 2.25 ns gated times, and a stepped window whose last n0 rise 99 ps before the close neither counter A nor the n0 flop took (taps 010, one short). It has not been run at tt or ff.
- The loop at 160 MHz has not been run on this capture.
