# Ring half and bias

Each ring half is a NOR-gated ring of three starved stages that runs while its `gate` input is low. Its counters and capture flops turn every window into a count, three captured taps and a parity bit, from which the core logic forms the position P. Two picks, held and live, fire on a chosen transition of the next window. BIAS sets the stage current of every starved stage in the chip, so the ring step s and the stage delay τ of SEL and the TDC line are the same cell's delay.

## Starved stages and bias

| Cell | Ports | Use |
|---|---|---|
| ring_inv | in out vbn vbp vdd vss | ring, SEL, TDC and TDU stage |
| ring_nor | a b out vbn vbp vdd vss | gating stage, `a` is the input next to the output |
| bias | vbn vbp vdd vss | beta multiplier with start-up (spice/bias.sp) |
| tspc_dffr | d clk rst q qb vdd vss | TSPC flop with keeper and clear, for counters and registers |
| tspc_dffsr | d clk set rst q qb vdd vss | tspc_dffr with a set, for the preset register of a pick |
| tspc_pick | da db clk rst q vdd vss | TSPC flop on da or db that holds itself set until rst |

Each stage has a starving pfet on vbp and a starving nfet on vbn, both at L = 0.3 µm, around minimum-length switches. The starving devices are 5.3 times the width of the bias diodes, so every stage draws about 5.3 times the diode current. The starving is light: S = d ln T_osc / d ln V stays negative, as for an unstarved gate, but its size is roughly halved.

BIAS is a beta multiplier (K = 4, a 4.4 kΩ res_xhigh_po) with a weak pull-up start-up that pulls the pfet gate low until the core conducts. Two diodes at the starving devices' length give vbn and vbp. vbn is decoupled to vss and vbp to vdd with 0.2 pF MIM capacitors, so that the pfet gate drive holds under supply ripple. BIAS starts from a 1 ns supply ramp in about 25 ns at ss_n40C_1v71 with only the ring and the strobe line on it. Every starved stage adds gate capacitance to vbn and vbp, and with three SELs on them as well (the ring bench) the ring's first edge settles only about 60 ns after power-up at ss: t_first was 750 ps at 50 ns, 360 ps at 60 ns and 252 ps at 85 ns in a probe run of the bench. In the chip roughly 150 starved stages hang on vbn and vbp, so the start-up will be longer still.

In the ring the feedback from n2 enters `a` and the gate enters `b`. This gives the faster running period, at the cost of a slower first edge.

## Ring half

| Port | Dir | Meaning |
|---|---|---|
| gate | in | low while the ring runs (gate_h or gate_l) |
| repl_en | in | live pick enable, from the core logic through a kit buffer |
| held_period[4:0], held_tap[5:0] | in | held target: compare value v and tap word |
| live_period[4:0], live_tap[5:0] | in | live target, same encoding |
| pick_held, pick_live | out | high from the target transition to two buffers after the close |
| taps[2:0] | out | (n0, n1, n2) caught on the close |
| parity | out | parity of the n0 falling edges in the window, caught on the close |
| fired | out | pick_held caught on the close |
| count[4:0] | out | A, the n0 rising edges in the window, registered after the close |
| overflow | out | set when A would pass 31, cleared with the counters |
| posclk | out | rises once a window, after every registered output is valid |
| vbn, vbp | in | from BIAS |
| vdd, vss | supply | |

Buses are separate nodes (`held_period0` to `held_period4`). The targets may only change while the ring is gated. The core logic sends each target already decoded, so that the picks keep only what must change within a window. A target on transition t = 6·q + c (c = 1 to 6) is given as:

| Word | Bit | Meaning |
|---|---|---|
| period | 4:0 | compare value v: q for c of 3 to 6, q − 1 (mod 32) for c of 1 and 2 |
| tap | 0 | sel0, node n0 (c = 1 or 4) |
| | 1 | sel1, node n1 (c = 2 or 5) |
| | 2 | sel2, node n2 (c = 3 or 6) |
| | 3 | pol, a rising node (c = 1, 3 or 5) |
| | 4 | ub, the falling-edge enable (c = 1 or 2) |
| | 5 | pz, c = 1 or 2 with q = 0 |

An all-zero tap word selects no tap, and its pick never fires.

### Counting

Counter A is a two-flop TSPC Johnson stage (mod 4) clocked on n0 rising, followed by a synchronous 3-bit TSPC binary stage that advances on the Johnson wrap, so K = 32. The binary stage is clocked by kclk = j2b or clr, which rises at the start of a clear and stays high through it, so clearing j2 cannot clock it afterwards. Counter B is one TSPC toggle clocked by fb = NOR(n0, gate). fb also rises once as the window opens, so B is cleared to 1 and the parity output is that of the n0 falling edges alone. Every TSPC flop has a weak keeper, so the counts hold through a long gated time or a stopped reference, and its clear works with the clock high or low.

### Close sequence

The taps and `fired` are caught by kit flops clocked from the gate pin itself, because the ring collapses to its gated state one NOR delay after the close. B lags n0 by up to three steps, so its parity is registered after the close, beside the count. A chain of kit buffers times the rest, because what it waits for is kit and TSPC logic:

| Buffers after the close | Event |
|---|---|
| 2 | picks cleared |
| 6 | count register (TSPC) clocked, pulse to 10 |
| 8 | parity register (TSPC) clocked, pulse to 12 |
| 11 | posclk rises |
| 12 to 16 | counters and enables cleared |
| 13 to 13 after the next opening | overflow cleared |

The count register waits for a Johnson wrap on the last edge to reach k2, and its TSPC outputs take about 0.3 ns to rise at ss, so it loads five buffers before posclk (failure note "Ring half: count register settled after posclk at ss"). It loads on the rising edge of its pulse, so posclk and the clears need not wait for the pulse to end. The counter clear must end within the shortest gated time, 2.25 ns at 200 MHz with 55% duty less REFBUF's skew (about 45 ps at ss). The overflow clear lasts into the next window, so the clock edge that clearing k2 gives the overflow flop always falls inside it. A real wrap needs 32 ring periods of a window. Note that `overflow` is a level, not a registered output: it is still high two buffers after posclk, so the core logic takes it on posclk, and it rises without a close when the reference stops high.

### Picks

A pick is the first selected tap edge after its period enable rises. The enables only rise within a window:
- `era` = [A == v] caught on n0 rising (through t0p, two buffers behind the counter clock), for taps 3 to 6.
- `ef` follows the same compare (caught in `erb`) on n2 falling, for taps 1 and 2. The window-open edge of its clock sets it at once when pz is set.
- ub holds the enable that the tap does not use clear, so one compare serves both.

The compare works on the Johnson states, one nand4 each with the state on the input next to the output and the low two bits of v as static gating. The binary part moves one period before the state 00 is sampled, too soon for a compare, so that state uses kreg = [k + 1 == v_hi], caught on j2 rising in the group before and preset to [v_hi == 0] while the picks are clear. k + 1 is taken from the binary stage's own next-state gates (k0 inverted, k1d and k2d). The tap mux takes each ring node through an inverter, an XOR that sets the polarity (pol) and a NAND-NAND selector (sel) into a TSPC flop, which holds itself set until two buffers after the close.

Each pick flop drives its pick through a kit clock buffer, clkbuf_8 for the held pick (one SEL) and clkbuf_16 for the live pick (two SELs and two return inverters), because the flop alone is far too weak for a SEL input. The flop's keeper and its set feedback take the buffered pick, so the flop's own output drives the buffer and the `fired` capture alone. Each pick (ring_pick) holds 307 MOSFETs (615 before the targets came decoded) and the half 1,372 (1,958 before), counted with the kit cells expanded.

### Live pick enable

The live pick only serves the replica lines, so it runs only while `repl_en` is high. `repl_en` passes a kit latch (dlxtp) that is open while the picks are held clear, from two buffers after the close until the window opens. A change of `repl_en` inside a window therefore waits for the next gated time, and it can never start or cut a live pick part-way. While the latched enable is low the live tap mux selects no tap (the ring half gates the three live selects with the enable), so the tap mux and the pick flop stay still, and its three period-enable flops are held clear, which stops their internal nodes switching. The live compare gates still see the shared counter states. The selects are static within a window, so the gating adds nothing to the pick delay, and the held pick takes its selects directly.

The counters are cleared only by a close, so the first window after power-up gives no valid count.

## Bench

bench/ring.sp is written by bench/ring_deck.py. `make ring-deck-check`, part of `make test`, writes the deck again into build/ and fails on any difference from the committed copy.

The reference comes from a 50 Ω source with 50 ps edges and a 20 fF pad, through REFBUF, whose gate_h gates the half. REFBUF carries its real loads: about 92 fF on `ck` (the TDC close line, the main DRV and two DRV copies) and about 50 fF on `ckb`, both as kit inverter inputs of that capacitance, with an inv_8 and an inv_4 on gate_l for the other half's gate pin and a clkbuf_16 on clk_half. `run`, the targets and `repl_en` come from PWL sources through 200 Ω into kit buf_1 cells with 2 fF of wire, as the core logic's outputs reach the core through half_io. The held pick drives a `sel` at D = 0, and the live pick drives two `sel` and two inv_1, the inputs of both replica lines. posclk drives the strobe line (half_clocks) and a clkbuf_16, and strobe drives a clkbuf_8. BIAS starts from power-up and the first window opens at 100 ns.

| Windows | Checks |
|---|---|
| 100 MHz, 55%, three windows | t_osc, t_first, counter headroom |
| 100 MHz at vdd ± 2% | supply sensitivity S |
| 200 MHz, 45%, with picks | positions (reach), pick delay and errors, gate skew |
| 200 MHz, 45%, repl_en low for two windows | live pick and its tap mux still, repl_en changes inside a window |
| 2.0 to 2.525 ns windows | raw position never falls |
| 200 MHz, 55%, three windows | position after a 2.25 ns gated time, strobe margin to the next window |
| 1.2 GHz, stopped low, stopped high | overflow never in range, set for the stopped-high reference |

## Results

Figures from bench/ring.sp on the schematic, k = 14, on this revision (lean picks, pick flop keeper from the buffered pick, count register at 6 buffers and parity at 8, overflow clear into the next window). Each corner ran as `signoff sim build/ring_CORNER.toml ring --corner NAME`, where build/ring_CORNER.toml is an unchanged copy of signoff/estrel.toml, so that two corners could run at once.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| t_osc_ps | 530 | 784 | 395 |
| t_first_ps | 143 | 219 | 104 |
| step_ps | 88.3 | 130.7 | 65.8 |
| supply_sensitivity | -1.33 | -1.19 | -1.23 |
| pick_held_ps / pick_live_ps, mean | 535 / 550 | 757 / 780 | 463 / 485 |
| pick_delay_max_ps / spread | 575 / 80 | 816 / 124 | 836 / 415 |
| positions_200m45 / reach_counts | 24 / 8 | 15 / -1 | 33 / 17 |
| periods_100m55 / headroom_counts | 11 / 20 | 7 / 24 | 14 / 17 |
| overflow_errors | 0 | 0 | 0 |
| raw_position_drops | 0 | 0 | 0 |
| short_gap_errors | 0 | 0 | 0 |
| live_idle_errors | 0 | 0 | 0 |
| pick_errors | 0 | 0 | 1 |
| gate_skew_h_ps / gate_skew_l_ps | 12.2 / 10.0 | 25.9 / 14.9 | 8.2 / 12.0 |
| strobe_delay_ps / strobe_margin_ps | 1577 / 660 | 2188 / 46 | 1284 / 951 |

gate_skew is the gate's low time less the reference phase it follows, at the pin, for gate_h and gate_l. strobe_delay runs from the close at the gate pin to the strobe's rising edge, and strobe_margin from there to the next window's opening at 200 MHz, 55%.

Against the revision before the lean pick (held and live picks of 562 / 581, 795 / 822 and 492 / 511 ps at tt, ss and ff), the held pick is 27, 38 and 29 ps faster and the live pick 32, 42 and 26 ps. The saving comes from the pick flop's keeper and set feedback, which now hang on the buffered pick instead of the flop's output. The lean pick alone left the delays as they were (794 / 831 ps at ss and 488 / 511 ps at ff in a probe run), because the tap path did not change.

The pick error at ff is a tap-4 target in period 0 that fired a period late, on the held pick in one window and on the live pick in another (823 and 836 ps), failure note "Ring half: period-0 picks a period late at ff". The bench counts picks far from the mean as a single error, so pick_errors undercounts them.

The first 100 MHz, 55% window after the start window now reads the same count as the windows after it at ss and ff (7 and 14), and at tt a count of 10 at position 60 against 11 at position 61 in the next window, the same position within one. At ss it read 3 for 7 periods before the count register moved (failure note "Ring half: count register settled after posclk at ss"). A scratch copy of the deck with the start window stretched to 9.5 ns (start count 25, so k2 is cleared after it) read 14 with no overflow in the next window at ff, 17 counts of headroom. It ran on the step before the parity got its own pulse.

The strobe margin at ss was 59 ps before this work, 46 ps in the run above and 41 to 69 ps across its probe runs at ss. We did not trace how much of the change is the extra gate inputs on b6 and b10 and how much is run-to-run noise of BIAS.

The supply sensitivity is lower than in the block runs because BIAS, with every starved stage of the bench on it, has not settled to the new supply in the 2 to 4 ns between the supply step and the window. It is a transient figure (the block runs gave -1.52, -1.82 and -1.32), and the ripple bench should measure S at the ripple frequency instead. It moved between -1.19 and -1.63 at ss and between -0.73 and -1.23 at ff across the probe runs of this work, and t_first between 211 and 236 ps at ss, so both carry noise of the settling.

The runs took 8 to 12 minutes of wall time a corner, two at a time on a shared machine, with one ngspice thread each. ngspice took time steps of about 40 to 60 ps at ff under the deck's 0.2 ns limit, which is coarse against a 66 ps ring step, so figures near single edges are rough.

## Choice of k

k enters three rules ("Costing of the fine path and the choice of k", section Rules). D0 is the costing note's D0 with its held pick delay replaced by the one above, and τ is taken from the costing note's block runs.

| At k = 14 | tt | ss | ff |
|---|---|---|---|
| s (ps), this bench | 88.3 | 130.7 | 65.8 |
| D0 (ps) | 1061 | 1480 | 881 |
| low end, k ≥ | 13.6 | 12.7 | 15.1 |
| high end, k ≤ | 16.2 | 15.9 | 17.5 |
| low-end margin beyond the 50 ps (ps) | 36 | 169 | -75 |
| high-end margin beyond the 50 ps (ps) | 196 | 251 | 230 |
| positions at 200 MHz, 45% | 24 | 15 | 33 |
| reach, positions less (k + 2) | 8 | -1 | 17 |

k stays at 14. No k meets all three rules at every corner: ff needs k ≥ 15.1, and ss reaches only k ≤ 13. k = 15 would meet the low end at ff within 10 ps but miss the reach at ss by two positions. The low end at ff is 75 ps short (103 ps before this revision). The reach at ss is set by the ring and the tap capture, not the pick. In a probe run at ss (same ring and capture) each window at 200 MHz, 45% held 16 transitions before the close at the gate pin, the last 83 to 111 ps before it, and the capture flops (dfxtp_1 clocked by the gate pin) caught 15.

## Open items

- No k meets the costing rules: ss has 15 positions at 200 MHz, 45%, one short of k + 2, and the low end at ff needs k ≥ 15.1 (section Choice of k).
- One pick error at ff: period-0 targets whose first pclk pulse is a runt (failure note "Ring half: period-0 picks a period late at ff").
- An n0 fall that comes with the close can clip fb at ff. The parity waits 8 buffers for B to settle, and its TSPC output then rises close to posclk at ss, as the count did before it moved (failure notes "Ring half: parity misread at ff after the count register moved earlier" and "Ring half: count register settled after posclk at ss").
- flag_errors and position_jumps are not printed. They need the core logic (short, held position) in the bench, and it is not in it yet.
- The strobe margin at ss, 200 MHz, 55% is 46 ps. The strobe must also stay after the bank inputs settle (posclk to bank inputs 0.62 to 0.82 ns at the slow corner, against 0.84 ns of strobe line), so it cannot move much earlier.
- The first window after power-up has no valid count, because only a close clears the counters.
- A target must still settle before the window opens, through the kreg preset (nor3 and and2) and the enable clears (inverter and nand2). The bench changes the targets 1 ns before the window opens and every pick at tt and ss fired on its target, but the least settling time was not measured.
- The model bench at tt (`signoff sim` with a copy of signoff/estrel.toml, bench `model`) fits t_pick = 519 ps on this revision against 550 ps before, and t_posclk = 792 ps against 763 ps. The model then gives a phase error of 46.7 ps and a relock of 31 cycles, against 25.8 ps and 9 cycles before. The same model run with only t_pick set back to 550 ps gives 26.1 ps and 9 cycles, and the previous revision's fits give the same figures with this revision's logic and model, so the change comes from the fitted pick delay. The model's outcome moves irregularly with t_pick alone (530 ps: 36.2 ps phase error; 540 ps: no relock after the first frequency step; 550 ps: 26.1 ps; icarus, one jitter seed), which points at the model's own margins more than at the pick. It is not traced yet.
