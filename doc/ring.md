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

BIAS is a beta multiplier (K = 4, a 4.4 kΩ res_xhigh_po) with a weak pull-up start-up that pulls the pfet gate low until the core conducts. Two diodes at the starving devices' length give vbn and vbp. vbn is decoupled to vss and vbp to vdd with 0.2 pF MIM capacitors, so that the pfet gate drive holds under supply ripple. BIAS starts from a 1 ns supply ramp in about 25 ns at ss_n40C_1v71.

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
- `era` = [A == v] caught on n0 rising (through t0p, one buffer behind the counter clock), for taps 3 to 6.
- `ef` follows the same compare on n2 falling, for taps 1 and 2. The window-open edge of its clock sets it at once for a target in period 0.
- v is the period input for taps 3 to 5 and the period input less one for taps 1, 2 and 6.

The compare works on the Johnson states, one nand3 each after a one-hot decode. The binary part moves one period before the state 00 is sampled, too soon for a compare, so that state uses a register of [k == v_hi - 1] caught in the group before. The tap mux takes each ring node through an inverter, an XOR that sets the polarity and a NAND-NAND selector into a TSPC flop, which holds itself set until two buffers after the close.

Each pick flop drives its pick through a kit clock buffer, clkbuf_8 for the held pick (one SEL) and clkbuf_16 for the live pick (two SELs and two return inverters), because the flop alone is far too weak for a SEL input. `fired` is caught from the held flop's own output.

### Live pick enable

The live pick only serves the replica lines, so it runs only while `repl_en` is high. `repl_en` passes a kit latch (dlxtp) that is open while the picks are held clear, from two buffers after the close until the window opens. A change of `repl_en` inside a window therefore waits for the next gated time, and it can never start or cut a live pick part-way. While the latched enable is low the live tap mux selects no tap (its selects are o21a gates with the enable), so the tap mux and the pick flop stay still, and its three period-enable flops are held clear, which stops their internal nodes switching. The live compare gates still see the shared counter states. The held pick takes the same gates with the enable tied high, so both picks keep the same delay.

The counters are cleared only by a close, so the first window after power-up gives no valid count.

## Results

Figures from bench/ring.sp on the schematic, BIAS started from power-up, k = 14, from the `ring` bench in a CI run of `signoff run signoff/estrel.toml` on this revision.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| t_osc_ps | 510 | 761 | 383 |
| t_first_ps | 125 | 197 | 86 |
| step_ps | 85 | 127 | 64 |
| supply_sensitivity | -1.52 | -1.82 | -1.32 |
| pick_delay_ps, mean / max | 425 / 444 | 598 / 628 | 354 / 371 |
| positions_200m45 / reach_counts | 25 / 9 | 16 / 0 | 34 / 18 |
| periods_100m55 / headroom_counts | 11 / 20 | 7 / 24 | 15 / 16 |
| overflow_errors | 0 | 0 | 0 |
| raw_position_drops | 0 | 0 | 0 |
| pick_errors | 0 | 1 | 0 |

The supply sensitivity at ss is just past the plan's 1.8. The one pick error at ss is not analysed yet. An earlier round, before the enable preset was made to hold until the window opens, missed a tap-4 target in period 0 at every corner.

## Open items

- flag_errors and position_jumps are not printed. They need the core logic (short, held position) in the bench, and it is not in it yet. The bench prints overflow_errors and raw_position_drops from the circuits that exist.
- The bench takes about 11 CPU-minutes a corner, against a target of 2, because the half holds about 2000 transistors and the run is 185 ns long at a 20 ps step limit.
- A target must settle about 0.75 ns (tt) before the window opens, because the static target decode (mux2, nor3, and2) feeds the kreg preset and the enable gating. Core logic that updates the targets on posclk must meet this.
- The first window after power-up has no valid count, because only a close clears the counters.
