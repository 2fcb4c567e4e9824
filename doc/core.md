# Core nets and timing

This note fixes the nets between the core's blocks so that each block can be built and benched on its own. It follows the plan's operation and the design review, and it changes as the benches teach us.

## Supplies and bias

Every subcircuit ends its port list with `vdd vss`. BIAS drives `vbn` and `vbp`, the gate voltages of the starving devices in every starved stage (ring, SEL, TDC and TDU lines). A starved stage is the ring's own cell, so τ of SEL and the TDC equals the ring step s.

## Reference and windows (REFBUF)

| Net | Meaning |
|---|---|
| ckref | reference pin, driven in benches through a source impedance |
| ck, ckb | buffered reference and its complement |
| clk_half | ck ÷ 2, rising on ck rising; clocks CTRL |
| run | from CTRL (buffered), changes just after a clk_half edge |
| gate_h, gate_l | ring gating inputs: gate_h is low exactly while ck is high and run is on, gate_l low while ck is low and run is on. `run` is retimed into each half while that half is gated, so no runt window exists |

The H half traces the high phase and its pick clears the output (falling edge). The L half traces the low phase and its pick sets the output (rising edge). Everything below is written for H; L is the same with ck and ckb swapped.

## Ring half

The ring is one gating NOR2 (inputs gate_h and the feedback) and two starved inverters: n0 = NOR output, n1, n2 (n2 feeds back). Gated state: n0 = 0, n1 = 1, n2 = 0. Transitions after the window opens are numbered 1, 2, 3, ... (n0 rises at 1, n1 falls at 2, n2 rises at 3, n0 falls at 4, n1 rises at 5, n2 falls at 6, n0 rises at 7). The rising-edge taps r1..r6 are n0, !n1, n2, !n0, n1, !n2.

Counters:
- A counts n0 rising edges (transitions 6q+1), 5 bits, K = 32 (4-stage TSPC shift register and 3-bit binary, or equivalent). A carry out of the top sets the overflow latch.
- B toggles on n0 falling while the window is open (clocked by NOR(n0, gate_h), which the close cannot glitch). Only its parity is used.

Capture at the close (gate_h rising): n0, n1, n2 and B's parity are caught by flops on the close edge; A is stable once the ring has stopped and is read later. The state (n0,n1,n2) after transition m is, by m mod 6: 1 → 110, 2 → 100, 3 → 101, 4 → 001, 5 → 011, 0 → 010. A flop caught in its window moves it by one state only.

Position: P = m, the number of transitions in the window. With c = m mod 6 taken from the taps (1..6, 6 for 0):
- c in {3, 4, 5}: P = 6·(A − 1) + c (A's last edge is at least one step away).
- c in {6, 1, 2}: B = A if parity(B) = parity(A), else A − 1; P = 6·(B − 1) + 6 for c = 6, and 6·B + c for c = 1, 2.
This keeps a flop that caught a tap in its setup window from moving P by more than one.

Pick: the pick of a held or live position X fires on transition t = X − k, t = 6·qt + ct with ct in 1..6. It is a flop clocked by the tap mux output r_ct whose D is a period enable that is high only in the period holding t. The enable comes from A compared with the target, registered on n0 rising, and a copy registered on the gated n0 falling, so that the enable that a given ct uses changes at least two steps away from its tap edge. The pick flop is reset while gated, so the pick is a pulse from transition t to the close. Two picks share the counters: `pick_held` (main path) and `pick_live` (replicas).

## Fine path and output

- SEL: 8 starved stages of the ring's cell after the pick, with a mux tree giving taps D and D + 1 (D = 0..7).
- MIX: eight steps between the two taps, gated inverters with a dummy cell each side, code F = 0..7.
- COMB: latching edge combiner, set by the L path's rising edge, cleared by the H path's rising edge.
- DRV: output driver into 50 fF on ckdll, behind an output multiplexer that chooses ck (bypass) or COMB and switches only while ck is low.

d is the delay from the pick flop's clock edge to ckdll with SEL and MIX at their minimum; t_in is REFBUF's delay from ckref to ck. k is fixed, from the plan's low-end, high-end and reach rules with the measured d, t_in and s.

## Replicas and code generators

- REPL1: pick_live through a copy of SEL (D = 0), MIX (F = 0), COMB, DRV and REFBUF, then a TDC of 8 starved stages sampled by ck's closing edge (ck falling for H). The thermometer word gives D after a bubble-correcting state machine.
- REPL2: pick_live through SEL at D, MIX at 0 and the same copies, then three tunable delay units of 4, 2 and 1 mixer steps with a bang-bang detector after each, against the closing ck edge. The three decisions give F.

## Core logic

Per half, clocked from the close edge and delayed copies of it: position from the capture, the edge-selecting rule on the whole position (replace the held position only when P differs from it by two or more; acquisition clears it; a held pick that never fired is a slip at once; a difference of two or more is a slip only if it repeats in the next window), targets for both picks, D and F registers, and the bank (position, D, F) loaded only on that half's safe strobe, which falls while its ring is gated and its SEL and MIX are idle. Overflow, short (P < k + 2) and slip are set-only latches that CTRL clears after reading.
