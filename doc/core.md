# Core nets and timing

This note fixes the nets between the core's blocks so that each block can be built and benched on its own. It follows the plan's operation and the design review, and it changes as the benches teach us.

## Supplies and bias

Every subcircuit ends its port list with `vdd vss`. BIAS drives `vbn` and `vbp`, the gate voltages of the starving devices in every starved stage (ring, SEL, TDC and TDU lines). A starved stage is the ring's own cell, so τ of SEL and the TDC equals the ring step s.

## Reference and windows (REFBUF)

| Net | Meaning |
|---|---|
| ckref | reference pin, driven in benches through a source impedance |
| ck, ckb | buffered reference and its complement |
| rst_n | the DLL's reset, low to reset; resets the clk_half divider and the logic |
| clk_half | ck ÷ 2, rising on ck rising; clocks CTRL. Low while rst_n is low, it rises on the first ck rise after the release |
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

## Floorplan

Nothing is drawn yet, so the wire loads of the netlists come from the floorplan below. Each block's size is estimated from its devices: kit cells at their Liberty area, each hand-drawn transistor at (W + 1.0 µm a finger) × (L + 1.2 µm) for its contacts and spacing, and a MIM capacitor at its plates plus 1 µm, all placed at 60% utilization. The H half is on the left and the L half mirrors it on the right. The shared blocks sit in a 30 µm column between them, and the core logic and CTRL are placed below the core on the side of DRV, where ckdll leaves.

| Block (each half) | Hand-drawn transistors | Kit cells | Device area (µm²) | Placed (µm) |
|---|---|---|---|---|
| ring_half | 372 | 129 | 2,170 | 65 × 62 |
| half_clocks | 48 | 0 | 600 | 65 × 16 |
| SEL | 164 | 19 | 1,320 | 50 × 44 |
| MIX | 34 | 14 | 124 | 15 × 14 |
| REPL1 | 933 | 28 | 5,020 | 100 × 84 |
| REPL2 | 1,045 | 75 | 5,850 | 100 × 98 |

| Block (shared) | Hand-drawn transistors | Kit cells | Device area (µm²) | Placed (µm) |
|---|---|---|---|---|
| BIAS | 16 | 0 | 430 | 27 × 27 |
| REFBUF | 6 | 6 | 125 | 15 × 14 |
| COMB | 23 | 0 | 67 | 11 × 10 |
| DRV | 12 | 2 | 136 | 15 × 15 |

```
 y=182 +-------------+-------------+------+-------------+-------------+
       |             |   RING_H    | BIAS |   RING_L    |             |
       |   REPL2_H   |             |      |             |   REPL2_L   |
       |  100 x 98   +-------------+REFBUF+-------------+             |
 y=104 |             |  CLOCKS_H   |      |  CLOCKS_L   |             |
  y=84 +-------------+---------+---+ COMB +---+---------+-------------+
       |             |  SEL_H  |MIX|      |MIX|  SEL_L  |             |
       |   REPL1_H   +---------+---+ DRV  +---+---------+   REPL1_L   |
       |  100 x 84   |  codes in   |      |  codes in   |             |
   y=0 +-------------+-------------+--+---+-------------+-------------+
      x=0           100           165 | 195           260           360
                                    ckdll     core logic and CTRL below
```

The core is about 360 × 182 µm (0.066 mm²). The ring sits next to the centre column so that gate_h and gate_l are short, SEL below it takes the held pick, and MIX sits against COMB. REPL2's selector faces the ring across the block edge, and REPL1's path head sits at the edge it shares with REPL2, so tap0 is as short as tap_a in the main path.

### Wire loads

A minimum-width wire (0.14 µm) carries 85 aF/µm alone on met1 and 78 aF/µm on met2, from the kit's area and fringe figures, and about 50 aF/µm more for one neighbour at minimum space. We take 0.13 fF/µm for every signal on either layer. vbn and vbp are 1 µm wide on met2, at 0.14 fF/µm. A wire load stands on the net at the level that owns the net, and a replica copy carries the load of the net it copies.

| Net | From, to | Length (µm) | Layer | Load (fF) | In |
|---|---|---|---|---|---|
| pick_held_h, pick_held_l | ring's pick driver, SEL's line head | 70 | met2 | 9 | estrel_core |
| pick_live_h, pick_live_l | ring's pick driver, REPL2's selector, routed to the held pick's length | 70 | met1 | 9 | estrel_core |
| path_h, path_l | MIX, COMB | 30 | met1 | 4 | estrel_core, and REPL1's four paths |
| ck | REFBUF, DRV, REPL1_H's TDC head and DRV copy, REPL2_L's close | 270 | met1 trunk, met2 branches | 35 | refbuf, and the REFBUF copy in REPL1 |
| ckb | REFBUF, REPL1_L's TDC head and DRV copy, REPL2_H's close | 270 | met1 trunk, met2 branches | 35 | refbuf, and the REFBUF copy in REPL1 |
| gate_h, gate_l | REFBUF, the ring's gate pin and its fan-out in ring_half | 60 | met1 | 8 | refbuf |
| clk_half | REFBUF, the logic's clock root | 130 | met2 | 17 | refbuf |
| run | logic, REFBUF's latches | 130 | met2 | 17 | estrel |
| rst_n | DLL pin, REFBUF's divider | 130 | met2 | 17 | estrel |
| bypass | logic, DRV | 50 | met2 | 7 | estrel |
| repl_en | logic, both rings | 250 | met2 trunk, met1 branches | 33 | estrel |
| held and live period and tap words (22 bits a half) | logic, ring | 150 | met2 | 20 | half_io |
| d_main, f_main (6 bits a half) | logic, SEL and MIX | 80 | met2 | 10 | half_io |
| d_repl (3 bits a half) | logic, REPL2 | 170 | met2 | 22 | half_io |
| ret | REPL2, REPL1's combiner copy | 60 | met2 | 8 | repl2 |
| ckdll | DRV, the core's edge (the 50 fF pin load comes after) | 50 | met2 | 7 | drv, and the DRV copy in REPL1 |
| vbn, vbp | BIAS, every starved stage | 940 | met2, 1 µm | 130 each | estrel_core |

ck carries 55 fF of clock pins in the core besides REFBUF's own third stage (about 8 fF): REFBUF's divider, latches and gate_h NAND (14 fF), DRV's ck inverter and NAND (11 fF), REPL1_H's TDC head and DRV copy (28 fF) and REPL2_L's close inverter (2 fF), from the Liberty pin capacitance at tt and 1.4 fF a µm of gate width for the hand-drawn NAND. With its wire, ck carries about 90 fF. ckb carries 31 fF of pins (the gate_l NAND, REPL1_L's TDC head and close inverter, REPL2_H's close inverter) and about 66 fF with its wire.

The fine_path bench at tt, run through a scratch configuration with a 30-minute limit on this revision and on the revision before these loads (schematic, kit cells extracted), shows what the new loads in REFBUF and DRV do with the bench's own stand-ins unchanged. t_in grew from 119.3 to 139.7 ps, the fine path's minimum from 370.4 to 373.5 ps, and the SEL step and the MIX error did not move (86.4 ps, 2.46 ps). The bench took 20.5 CPU-minutes on the earlier revision and 14.8 on this one, against the 10 minutes that signoff/estrel.toml gives it, so it times out at tt either way.

The core's outputs to the logic (posclk, strobe, taps, parity, counts, overflow and fired from the ring, about 150 µm, and the TDC words and SAR bits from REPL1 and REPL2, about 170 µm) carry 20 and 22 fF each in estrel_core, and the fine bench puts the same 22 fF on its replica outputs.

The nets inside ring_half are that block's own. From its placed size they come to the following, against the netlist's current values.

| Net in ring_half | Fan-out | Length (µm) | Load (fF) | Netlist now (fF) |
|---|---|---|---|---|
| n0, n1, n2 | tap buffers and a capture flop | 20 | 3 | 2 |
| t0 | Johnson stage | 20 | 3 | 2 |
| t0p | period enables of both picks | 60 | 8 | 3 |
| t0b, t1b, t2b | tap muxes of both picks, fb and fe gates | 50 | 7 | none |
| fe | both picks' falling-edge enables | 50 | 7 | none |
| s00, s10, s11, s01, jb2, kb0, kb1, kb2, k1d, k2d | compares of both picks | 50 | 7 | none |
| clr | six TSPC clears | 50 | 7 | 3 |
| clrb, pickrst | both picks and kclk | 50 | 7 | none |
| cntclk | five count latches | 40 | 5 | 2 |
| capclk, kclk | four capture flops, binary stage | 25 | 3 | 2 |
| fb, parclk | counter B, parity register | 20 | 3 | 2, 1 |
| pclk | pick flop, inside ring_pick | 10 | 1 | 1 |

The replica pin load in REPL1's four paths is the kit's MIM capacitor, 4.56 µm square, which gives 44.6 fF from the model's 2 fF/µm² and 0.19 fF/µm (the same at tt, ss and ff). A scratch deck at tt with a 1 ps step, not kept, ran REPL1's L path twice from one tap edge, once with the MIM and once with an ideal 44.6 fF capacitor (schematic, kit cells extracted). The pin's edges moved by -0.18 ps rising and -0.12 ps falling, and the copy's output by -0.17 ps and -0.26 ps. The model has no bottom-plate capacitance, which the layout will add.

## Start-up

rst_n resets the clk_half divider, so clk_half is low in reset and rises on the first ck rise after the release. The divider is a dfrtp_1 with an inv_1 from Q to D. In a scratch deck at tt (1 ps step, REFBUF with the core's clk_half wire and a clkbuf_16 for the logic's clock root), clk_half rose 543 ps and fell 496 ps after ck rose, against 501 ps and 427 ps from the former dfxbp_1 on the same loads. A dfrtp_2 would rise 471 ps after ck, but it is not among the characterised cells.

BIAS starts with every node at 0 V. vbp is decoupled to the supply and carries the gates of pfets whose sources are at the supply, so it rides up with the supply ramp to about 1.73 V. BIAS then pulls it down through its output diode against about 13.5 pF (278 stages, the TDC's eight-fold close stages counted eight times), while vbn waits for the beta multiplier's core to start. The last part of vbp's approach has a time constant of about 40 ns at tt, but from 1.7 V it needs far longer than that to come within 1%.

`make bias-start` runs the `bias_start` bench (bench/bias.sp, `BIAS_CORNER=ss_n40C_1v71` or `ff_125C_1v89` for the other corners) through `signoff sim`. BIAS carries every starved stage of estrel_core as a copy of its gate load, listed from the netlists by bench/bias_start.py: 274 ring_inv stages in two groups (input low and input high, each one instance with m, the first driving the second) and the L ring's gated ring_nor. A 10 ns check at tt against one instance for every stage, in a chain, put vbp within 1% of it. One ring, xring_h's with the loads that ring_half puts on its nodes, runs from power-up with its gate held low, and its step is taken from the time between its n0 rising edges. The supply ramps from 0 V to the corner's supply from 1 ns to 11 ns, and the bench runs 600 ns at an 8 ps largest step (50 points a ring period at ff). Each time below is counted from the start of the ramp, to the point after which the net stays within 1% of its mean over the last 20 ns.

| Corner | vbn within 1% (ns) | vbp within 1% (ns) | Ring step within 1% (ns) | First ring edge (ns) | Final vbn, vbp (V) | Final step (ps) |
|---|---|---|---|---|---|---|
| tt, 25 °C, 1.80 V | 113.1 | 264.5 | 217.4 | 90.2 | 1.0058, 0.4449 | 94.1 |
| ss, -40 °C, 1.71 V | 146.1 | 363.6 | 341.0 | 156.5 | 0.9486, 0.3643 | 141.5 |
| ff, 125 °C, 1.89 V | 94.2 | 184.8 | 128.7 | 48.8 | 1.1809, 0.4842 | 70.3 |

These are schematic runs with the kit cells extracted, on revision 54084d9, 2.0 to 2.7 minutes and 120 MB each. A run at tt with a 4 ps step moved every time by 0.16 ns or less and the final step by 0.05 ps. The final vbn and vbp equal the operating points that the loop bench presets. The step is that of the copy ring, which has no pick or counter logic behind its taps, so it differs from the ring bench's figure. Codes taken before the ring's step has settled are wrong by the step's error, so the start-up table must allow about 220 ns at tt and 340 ns at ss from power-up before the first window counts.
