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
| held_period[4:0], held_tap[5:0] | in | held target: compare value and one-hot tap (bit j-1 for tap rj) |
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

Buses are separate nodes (`held_period0` to `held_period4`). The targets may only change while the ring is gated. A target on transition t = 6·q + c (c = 1 to 6) is given as tap c and period q, or q + 1 for c = 6.

### Counting

Counter A is a two-flop TSPC Johnson stage (mod 4) clocked on n0 rising, followed by a synchronous 3-bit TSPC binary stage that advances on the Johnson wrap, so K = 32. The binary stage is clocked by kclk = j2b or clr, which rises at the start of a clear and stays high through it, so clearing j2 cannot clock it afterwards. Counter B is one TSPC toggle clocked by fb = NOR(n0, gate). fb also rises once as the window opens, so B is cleared to 1 and the parity output is that of the n0 falling edges alone. Every TSPC flop has a weak keeper, so the counts hold through a long gated time or a stopped reference, and its clear works with the clock high or low.

### Close sequence

The taps and `fired` are caught by kit flops clocked from the gate pin itself, because the ring collapses to its gated state one NOR delay after the close. B lags n0 by up to three steps, so its parity is registered with the count. A chain of kit buffers times the rest, because what it waits for is kit and TSPC logic:

| Buffers after the close | Event |
|---|---|
| 2 | picks cleared |
| 8 | count register (TSPC) clocked, pulse to 12 |
| 11 | posclk rises |
| 12 to 16 | counters and enables cleared |
| 13 to 17 | overflow cleared |

The count register waits for a Johnson wrap on the last edge to reach k2. It loads on the rising edge of its pulse, so posclk and the clears need not wait for the pulse to end. The clears must end within the shortest gated time, 2.25 ns at 200 MHz with 55% duty less REFBUF's skew (about 45 ps at ss). Note that `overflow` is a level, not a registered output: it is still high two buffers after posclk, so the core logic takes it on posclk, and it rises without a close when the reference stops high.

### Picks

A pick is the first selected tap edge after its period enable rises. The enables only rise within a window:
- `era` = [A == v] caught on n0 rising (through t0p, two buffers behind the counter clock), for taps 3 to 6.
- `ef` follows the same compare on n2 falling, for taps 1 and 2. The window-open edge of its clock sets it at once for a target in period 0.
- v is the period input for taps 3 to 5 and the period input less one for taps 1, 2 and 6.

The compare works on the Johnson states, one nand3 each after a one-hot decode. The binary part moves one period before the state 00 is sampled, too soon for a compare, so that state uses a register of [k == v_hi - 1] caught in the group before. The tap mux takes each ring node through an inverter, an XOR that sets the polarity and a NAND-NAND selector into a TSPC flop, which holds itself set until two buffers after the close.

Each pick flop drives its pick through a kit clock buffer, clkbuf_8 for the held pick (one SEL) and clkbuf_16 for the live pick (two SELs and two return inverters), because the flop alone is far too weak for a SEL input. `fired` is caught from the held flop's own output.

### Live pick enable

The live pick only serves the replica lines, so it runs only while `repl_en` is high. `repl_en` passes a kit latch (dlxtp) that is open while the picks are held clear, from two buffers after the close until the window opens. A change of `repl_en` inside a window therefore waits for the next gated time, and it can never start or cut a live pick part-way. While the latched enable is low the live tap mux selects no tap (its selects are o21a gates with the enable), so the tap mux and the pick flop stay still, and its three period-enable flops are held clear, which stops their internal nodes switching. The live compare gates still see the shared counter states. The held pick takes the same gates with the enable tied high, so both picks keep the same delay.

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

Figures from bench/ring.sp on the schematic, k = 14, from `signoff sim signoff/estrel.toml ring --corner NAME` on this revision (REFBUF gates on nand2_4, t0p two buffers behind t0).

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| t_osc_ps | 525 | 781 | 396 |
| t_first_ps | 145 | 223 | 89 |
| step_ps | 87.5 | 130.1 | 65.9 |
| supply_sensitivity | -1.20 | -1.23 | -1.23 |
| pick_held_ps / pick_live_ps, mean | 562 / 581 | 795 / 822 | 492 / 511 |
| pick_delay_max_ps / spread | 601 / 70 | 851 / 112 | 873 / 428 |
| positions_200m45 / reach_counts | 23 / 7 | 15 / -1 | 33 / 17 |
| periods_100m55 / headroom_counts | 15 / 16 | 7 / 24 | 14 / 17 |
| overflow_errors | 0 | 0 | 0 |
| raw_position_drops | 0 | 0 | 0 |
| short_gap_errors | 0 | 0 | 0 |
| live_idle_errors | 0 | 0 | 0 |
| pick_errors | 0 | 0 | 1 |
| gate_skew_h_ps / gate_skew_l_ps | 12.1 / 9.9 | 26.1 / 15.9 | 8.1 / 11.9 |
| strobe_delay_ps / strobe_margin_ps | 1534 / 703 | 2172 / 59 | 1261 / 974 |

gate_skew is the gate's low time less the reference phase it follows, at the pin, for gate_h and gate_l. strobe_delay runs from the close at the gate pin to the strobe's rising edge, and strobe_margin from there to the next window's opening at 200 MHz, 55%.

The pick error at ff is two picks on transition 6 (tap 6 in period 0) that fired a period late, 854 and 873 ps against about 490 ps for the others (per-pick lines of a second ff run of the same revision). The bench counts picks far from the mean as a single error, so pick_errors undercounts them. The extra t0p buffer that cleared the misses below is the likely cause, because it delays the period-0 enable that tap 6 uses. periods_100m55 at tt comes from the first window after the start window, which read a count of 15 where the two windows after it read 11, so the counters are not always clean after the start window.

Before the gate change, the same bench with REFBUF's former nand2_2 gates gave at ff: held and live picks of 473 and 481 ps, one pick error and two raw position drops. Its gate rose in about 220 ps (10 to 90%), and the ring ran on for up to four transitions after the close at the gate pin, which the counters counted and the tap capture did not. The first window after the start then read a count of 31 with overflow set, which left no headroom. nand2_4 cut the run-on. With one buffer between t0 and t0p, seven picks at ff were then missed or late (failure note "Ring half: period enable missed at ff").

The supply sensitivity is lower than in the block runs because BIAS, with every starved stage of the bench on it, has not settled to the new supply in the 2 to 4 ns between the supply step and the window. It is a transient figure (the block runs gave -1.52, -1.82 and -1.32), and the ripple bench should measure S at the ripple frequency instead. An earlier run of this bench gave -1.72 at ss.

The runs took 9 to 14 minutes of wall time a corner, two at a time on a shared machine, with one ngspice thread each.

## Open items

- No k meets the costing rules with the picks' real loads: ss has 15 positions at 200 MHz, 45%, one short of k + 2, and ff needs k ≥ 16 ("Costing of the fine path and the choice of k", section With the pick's real loads).
- One pick error at ff, and an unclean count in the first window after the start window at tt, described above.
- flag_errors and position_jumps are not printed. They need the core logic (short, held position) in the bench, and it is not in it yet.
- A target must settle about 0.75 ns (tt) before the window opens, because the static target decode (mux2, nor3, and2) feeds the kreg preset and the enable gating. Core logic that updates the targets on posclk must meet this.
- posclk now rises 11 buffers after the close instead of 14, so the core logic sees it about 0.3 ns earlier at ss.
- The strobe margin at ss, 200 MHz, 55% is 59 ps. The strobe must also stay after the bank inputs settle (posclk to bank inputs 0.62 to 0.82 ns at the slow corner, against 0.84 ns of strobe line), so it cannot move much earlier.
- The first window after power-up has no valid count, because only a close clears the counters.
