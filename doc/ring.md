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
| count[4:0] | out | A, the n0 rising edges in the window, latched after the close |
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

The taps are caught by kit flops clocked from the gate pin through two inv_2, and `fired` by a dfxtp_1 clocked from the gate pin itself. n0 drives its dfxtp_1 directly, and n1 and n2 each reach a dfxbp_1 through an inv_1, whose Q_N restores the polarity. The kit flop takes a falling D much later than a rising one, and with the same kind of flop on every node a fall missed next to a rise caught read 111 (failure note "Ring half: taps read 111 or 000 near the close"). With the mixed polarity the forced n0 fall after the close still reaches its flop as a falling D, which it never takes. The two inverters place the taps' sampling point at the close: a flop on the gate pin sampled 75 to 130 ps before it at ss, because of its setup time, and lost the last transition of a 200 MHz, 45% window. The sampling point must still come before the ring collapses to its gated state, because the NOR pulls a high n0 low 38 ps or more after the close at ff and 78 ps or more after it at ss, and a flop that caught that fall would read (0,1,0) for (1,1,0) or the invalid (0,0,0) for (1,0,0) (failure note "Ring half: tap capture lost the last transition at ss"). B lags n0 by up to three steps, so its parity is registered after the close, beside the count. A chain of kit buffers times the rest, because what it waits for is kit and TSPC logic:

| Buffers after the close | Event |
|---|---|
| 2 | picks cleared |
| 2 to 10 | count latches open |
| 8 | parity register (TSPC) clocked, pulse to 12 |
| 11 | posclk rises |
| 12 to 16 | counters and enables cleared |
| 13 to 13 after the next opening | overflow cleared |

The count register is five kit latches, open from 2 to 10 buffers after the close. Counter A must settle from the last n0 rise of the window, which may come at the close, and a Johnson wrap there moves the binary stage until 517 to 613 ps after its n0 rise at ff and 819 to 1036 ps at ss. An edge-triggered register 6 buffers after the close left only 113 ps (ff) to 186 ps (ss) for that, and on plain kit SPICE it caught the carry part way (failure note "Ring half: count register caught the binary stage while it carried"). The latches follow the counter until they close, 1.1 to 1.2 ns after the close at ff, at least 460 ps after a wrap at the close has settled. They open two buffers after the close because a latch takes up to 0.56 ns from its gate to its output at ss, and the count must be valid at posclk. They close two buffers before the counter clear. The counter clear must end within the shortest gated time, 2.25 ns at 200 MHz with 55% duty less REFBUF's skew (about 45 ps at ss). The overflow clear lasts into the next window, so the clock edge that clearing k2 gives the overflow flop always falls inside it. A real wrap needs 32 ring periods of a window. Note that `overflow` is a level, not a registered output: it is still high two buffers after posclk, so the core logic takes it on posclk, and it rises without a close when the reference stops high.

### Picks

A pick is the first selected tap edge after its period enable rises. The enables only rise within a window:
- `era` = [A == v] caught on n0 rising (through t0p, two buffers behind the counter clock), for taps 3 to 6.
- `ef` follows the same compare (caught in `erb`) on n2 falling, for taps 1 and 2. The window-open edge of its clock sets it at once when pz is set.
- ub holds the enable that the tap does not use clear, so one compare serves both.

The compare works on the Johnson states, one nand4 each with the state on the input next to the output and the low two bits of v as static gating. The binary part moves one period before the state 00 is sampled, too soon for a compare, so that state uses kreg = [k + 1 == v_hi], caught on j2 rising in the group before and preset to [v_hi == 0] while the picks are clear. k + 1 is taken from the binary stage's own next-state gates (k0 inverted, k1d and k2d). The tap mux takes each ring node through an inverter, an XOR that sets the polarity (pol) and a NAND-NAND selector (sel) into a TSPC flop, which holds itself set until two buffers after the close.

Each pick flop drives its pick through a kit clock buffer, clkbuf_8 for the held pick (the main SEL) and clkbuf_16 for the live pick (REPL2's copy of SEL), because the flop alone is far too weak for a SEL input. The live pick's buffer was sized when it also drove REPL1's SEL and two return inverters, and the ring bench still loads it that way. The flop's keeper and its set feedback take the buffered pick, so the flop's own output drives the buffer and the `fired` capture alone. Each pick (ring_pick) holds 307 MOSFETs (615 before the targets came decoded) and the half 1,370 (1,380 with the TSPC count register, 1,958 before the lean pick), counted with the kit cells expanded. The half keeps its three starved stages on vbn and vbp (the ring itself), and the capture inverters are kit cells.

### Live pick enable

The live pick only serves the replica lines, so it runs only while `repl_en` is high. `repl_en` passes a kit latch (dlxtp) that is open while the picks are held clear, from two buffers after the close until the window opens. A change of `repl_en` inside a window therefore waits for the next gated time, and it can never start or cut a live pick part-way. While the latched enable is low the live tap mux selects no tap (the ring half gates the three live selects with the enable), so the tap mux and the pick flop stay still, and its three period-enable flops are held clear, which stops their internal nodes switching. The live compare gates still see the shared counter states. The selects are static within a window, so the gating adds nothing to the pick delay, and the held pick takes its selects directly.

The counters are cleared only by a close, so the first window after power-up gives no valid count.

## Bench

bench/ring.sp is written by bench/ring_deck.py. `make ring-deck-check`, part of `make test`, writes the deck again into build/ and fails on any difference from the committed copy.

The reference comes from a 50 Ω source with 50 ps edges and a 20 fF pad, through REFBUF, whose gate_h gates the half. REFBUF carries its real loads: about 118 fF on `ck` (the TDC heads, the main DRV and the DRV copies) and about 68 fF on `ckb`, both as kit inverter inputs of that capacitance, with an inv_8 and an inv_4 on gate_l for the other half's gate pin and a clkbuf_16 on clk_half. `run`, the targets and `repl_en` come from PWL sources through 200 Ω into kit buf_1 cells with 2 fF of wire, as the core logic's outputs reach the core through half_io. The held pick drives a `sel` at D = 0, and the live pick drives two `sel` and two inv_1, the inputs of both replica lines. posclk drives the strobe line (half_clocks) and a clkbuf_16, and strobe drives a clkbuf_8. Every output to the core logic (posclk, strobe, taps, parity, counts, overflow, fired) carries 20 fF of wire, about 150 µm on the floorplan, as in estrel_core. BIAS starts from power-up and the first window opens at 100 ns.

| Windows | Checks |
|---|---|
| 100 MHz, 55%, three windows | t_osc, t_first, counter headroom |
| 100 MHz at vdd ± 2% | supply sensitivity S |
| 200 MHz, 45%, with picks | positions (reach), pick delay and errors, gate skew |
| 200 MHz, 45%, repl_en low for two windows | live pick and its tap mux still, repl_en changes inside a window |
| 2.0 to 2.525 ns windows | raw position never falls |
| 200 MHz, 55%, three windows | position after a 2.25 ns gated time, strobe margin to the next window |
| 160 MHz, 50%, four windows of 3.11 to 3.14 ns at the gate pin | the L half's windows in the loop, taps |
| 1.2 GHz, stopped low, stopped high | overflow never in range, set for the stopped-high reference |
| 16 windows stepped in 15 ps across the Johnson wraps in range, 2.3 ns gated time (3.3 ns at ss) | every registered count against the ring's own n0 rises |

The stepped windows come last. A window of 2.25 to 5.5 ns can end on one wrap at tt (count 8) and ss (count 4) and on two at ff (counts 8 and 12), so the wraps fall at different window lengths at each corner. The deck therefore holds one set of windows for each corner and picks it by the supply parameter. Each set starts with the close 30 ps before the wrap's n0 rise, from t_first + (n − 1)·t_osc at the corner (tt 152 and 568 ps, ss 230 and 847 ps, ff 103 and 436 ps), and shares its 16 steps among its wraps. The tt and ss figures come from the 100 MHz windows of an earlier revision. At ff the wraps came 130 and 190 ps later in the stepped windows than those figures predicted, so no ff window ended on a wrap, and the ff figures now come from the n0 rises of the stepped windows in the ff run on commit 9d480c3. This places the wrap edge from 30 ps after the close to 195 ps before it at tt and ss, and to 75 ps before it at ff. `make ring-wraps` runs the same deck with 36 steps from 90 ps after the close (to 435 ps before it at tt and ss, 165 ps at ff) at every corner, which takes longer than the bench's 25 minutes at ff and runs with a 60-minute limit. The counter clear ends 2.7 to 3.1 ns after the close at ss, so the ss windows take 3.3 ns of gated time (45 to 49% duty), and a shorter one would lose the next window's first n0 rise and hide the carry. At tt and ff the clear ends within 2.1 ns and the windows take 2.3 ns, which is above 55% duty for the longer windows but does not matter to the count.

The count check (bench/ring_figures.py) runs after the deck on the waveform that the deck writes (ring_wave.txt). For every window in range after a full clear it counts the n0 rises between the gate pin's falling and rising crossings and reads the count and the taps at posclk's rising crossing. A count or tap bit between 20% and 80% of the supply at that instant is an error. The registered count must equal the ring's, with two exceptions that give the same position in the core logic:
- an n0 rise within 30 ps of the close may be counted or not,
- with the taps at 110 or 100 (c = 1, 2) the count may be one short, and at 010 (c = 6) one over, because the core logic then takes B's parity for A's lowest bit.

An n0 rise counts as a step of the ring only when n1 falls through mid-supply after it, before n0 rises again. A rise that the close pulls down first (n0 peaks at about 1.2 V at ss) never moves the ring's state on: n1 stays high, the taps read 010 and neither counter A nor the tap flop takes it, so the core logic's position is the ring's own. The check before counted such a rise and called the window one short. It now leaves the rise out of the ring's count (an in-flight rise within 30 ps of the close may still be counted) and prints the number as cut_short_rises, so that none goes out of view.

It prints count_errors, count_windows, wrap_windows (stepped windows whose last n0 rise is a wrap), the least and greatest lead of such a wrap before the close (wrap_lead_min_ps, wrap_lead_max_ps) and cut_short_rises. A missing or unreadable waveform, or a number of windows other than the deck's, fails the bench.

The tap check reads the taps at the first posclk rise after every close but those of the 1.2 GHz windows, whose posclk comes after the next close. Taps of 000 or 111, a tap between 20% and 80% of the supply, or no posclk before the next close is a tap error. It prints tap_errors and tap_windows, and for every window each ring node's crossings within 300 ps of the close with the capture that took or missed them, with the latest crossing taken and the earliest missed (tap_caught_latest_ps, tap_missed_earliest_ps).

`make ring-taps` runs a deck of its own at each corner (`RING_TAP_CORNERS`): the start window, the four 160 MHz windows, and windows stepped in 15 ps across one whole ring period from 3.05 ns, each after a 3.125 ns gated time (40 windows at tt, 59 at ss, 30 at ff for periods of 575, 860 and 434 ps), so that the close meets every phase of the ring. It runs with a 60-minute limit, because the ss deck takes about 22 minutes.

## Results

### Tap capture

The `ring` bench's deck in its tap stepping form (`make ring-taps`, 15 ps steps across one ring period, section Bench), schematic with the kit cells on their layout capacitance, the floorplan loads and the 20 fF output wires. The first two rows are the capture of commit 5447576 run from this branch's deck, the last the committed capture through `make ring-taps`, and the others scratch copies of ring_half that differ only in the capture (bench `ring` through build/variants/, the same deck with the inverter and hold nodes saved). The ss and ff rows of this revision's capture come from such a copy, whose netlist is that of commit 80b05c0. signoff reports the bench's other rows as not measured on this deck, so `make ring-taps` passes on tap_errors and count_errors alone.

| Capture | Corner | Windows | tap_errors | Latest caught / earliest missed (ps) | count_errors | cut_short_rises | Run |
|---|---|---|---|---|---|---|---|
| dfxtp_1 on every node (5447576) | tt | 45 | 0 | +62 / -53 | 0 | 4 | 16 min |
| dfxtp_1 on every node (5447576) | ss | 64 | 0 | +69 / -101 | 2 | 4 | 21 min |
| inv_1 into dfxbp_1 on every node | ff | 35 | 0 | +5 / -49 | 0 | 1 | 15 min |
| inv_1 into dfxbp_1 on every node | ss | 64 | 1 (000) | +94 / -42 | 2 | 4 | 21 min |
| the same, two more inv_2 on the clock | ff | 35 | 2 (000) | +82 / -64 | 0 | 3 | 15 min |
| the same, two more inv_2 on the clock | ss | 64 | 2 (000) | +98 / +7 | 0 | 5 | 21 min |
| inv_1, nfet hold, flop four inv_2 after the close | ff | 35 | 4 (111) | -29 / -111 | 0 | 3 | 15 min |
| n0 on its dfxtp_1, n1 and n2 through an inv_1 into dfxbp_1 (this revision) | ff | 35 | 0 | +5 / -20 | 0 | 2 | 15 min |
| n0 on its dfxtp_1, n1 and n2 through an inv_1 into dfxbp_1 (this revision) | ss | 64 | 0 | +61 / -47 | 0 | 5 | 21 min |
| n0 on its dfxtp_1, n1 and n2 through an inv_1 into dfxbp_1 (this revision, `make ring-taps` on commit 80b05c0) | tt | 45 | 0 | -16 / -51 | 0 | 6 | 14 min |

Every run took 1.6 GB on one ngspice thread, two at a time. The times are those of a crossing at mid-supply against the gate pin's, and the caught and missed figures mix every node and both directions. The L half's four 160 MHz windows read 110 at tt and 101 at ss on the old capture (ff was not run on it), every one a ring state, so the ring half alone did not repeat the loop's 111 at this step. Its margin against a bubble was smaller than a ring step at ss (failure note "Ring half: taps read 111 or 000 near the close"), and the loop deck's 20 ps step moves these edges by tens of picoseconds (section Numerical error).

The count errors of the old capture at ss are windows 51 and 53, whose last n0 rise (92 and 98 ps before the close) n1 followed, crossing mid-supply 65 and 39 ps after the close before it turned back. The capture took the forced n0 fall that followed (+66 ps), so the taps read 010 with A one short of the ring. The four cut-short rises at each corner are the windows that the count check of the revision before counted as one short.

### Ring bench on this revision

The `ring` bench at each corner through `signoff sim signoff/estrel.toml ring --corner NAME` on commit 80b05c0: n0 on its dfxtp_1, n1 and n2 through an inv_1 into dfxbp_1, 20 fF on every output to the core logic, the four 160 MHz windows and the tap check. Schematic, kit cells on their layout capacitance, floorplan loads, one ngspice thread, about 1.6 GB. The last column is the count-latch revision below, on the same deck without the output wires and the 160 MHz windows.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | before (tt / ss / ff) |
|---|---|---|---|---|
| t_osc_ps / step_ps | 588.7 / 98.1 | not printed (fewer than 7 n0 rises in the 5.5 ns window) | 439.9 / 73.3 | 575.0 / 859.7 / 434.3 |
| positions_200m45 / reach_counts | 22 / 6 | 14 / -2 | 24 / 8 | 23 / 15 / 24 |
| periods_100m55 / headroom_counts | 10 / 21 | 6 / 25 | 13 / 18 | 10 / 7 / 13, headroom 21 / 24 / 18 |
| pick_delay_ps / pick_delay_max_ps | 687 / 726 | 1024 / 1852 | 645 / 950 | 683 / 1021 / 608, max 731 / 1854 / 970 |
| pick_errors | 0 | 7 | 1 | 0 / 7 / 1 |
| raw_position_drops / short_gap_errors | 0 / 0 | 0 / 2 | 2 / 0 | 0 / 0 / 1, 0 / 2 / 0 |
| strobe_margin_ps | 156 | -888 | 534 | 274 / -600 / 666 |
| count_errors / count_windows | 0 / 43 | 2 / 43 | 0 / 43 | 2 / 10 / 1 of 39 |
| cut_short_rises | 8 | 7 | 5 | |
| tap_errors / tap_windows | 0 / 45 | 0 / 45 | 0 / 45 | |
| wrap_windows | 1 | 0 | 0 | 10 / 9 / 14 |
| run time | 17.4 min | 15.4 min | 18.6 min | |

The tap check passes at every corner, and the count errors left at ss are the two windows after a 2.25 ns gated time (Open items). Three figures moved the wrong way:
- The inv_1 on n1 and n2 loads each node by about 0.7 fF more than the flop's D pin did, and the ring runs 2.4% slower at tt and 1.3% at ff. The stepped windows aim at the wrap times of the old ring, so no window ended on a wrap at ss or ff and the carry went unchecked. The wrap times in bench/ring_deck.py need the new ring's t_first and t_osc.
- tt read 22 positions at 200 MHz, 45% against 23, and ss 14 against 15. The inverted n1 and n2 are sampled 30 to 60 ps before the close at ss (ring-taps runs, section Tap capture) where the old flops took a rise up to 69 ps after it, and the slower ring loses about 30 ps over 15 steps at ss and 50 ps over 22 at tt.
- The strobe margin fell by 118 ps at tt, 288 ps at ss and 132 ps at ff, from the 20 fF wires on posclk and strobe. posclk leaves ring_half through a buf_2.

The wrap times in bench/ring_deck.py then took the new ring's figures: t_first and t_osc of the tt run above (151 and 588.7 ps), and the stepped-window figures of ff and ss scaled by the measured slowdown (1.3% at ff, and the tt ratio of 2.4% at ss, which prints no t_osc). The `ring` bench at each corner on that deck (through `signoff sim` with `--out`, three runs side by side beside two loop runs, 15 to 18 minutes each) repeated every figure of the table above and ended 11 stepped windows on a wrap at tt (the wrap's n0 rise 68 to 207 ps before the close), 5 at ss (95 to 171 ps) and 8 at ff (49 to 99 ps). tt and ff read no wrong count in 43 windows. ss read 3: the two windows after a 2.25 ns gated time, and window 46, whose last n0 rise (the count-4 wrap) came 95 ps before the close. n1 followed that rise through mid-supply 45 ps after the close, so the ring made the step, but the close pulled n0 down before t0 clocked counter A, and A read 3 with the taps at 010, one position short. No tap check failed.

At ff windows 16 and 17 of the 2.0 to 2.525 ns series read B's parity 0 for 1 (positions 24 and 38 around 30 and 33), and the fourth 160 MHz window read 36 against 42 in the three before it, B's parity again. The parity output settled 67 ps before posclk, so the register took a wrong B: these are the clipped fb of failure note "Ring half: parity misread at ff after the count register moved earlier", whose fix is not in this revision. At ss the first 160 MHz window follows the 2.25 ns gated times and lost its first n0 rise to the counter clear (position 14 against 20).

### Count latches

The `ring` bench at each corner through `signoff sim signoff/estrel.toml ring --corner NAME` on commit 9d480c3, the count register as kit latches open from 2 to 10 buffers after the close, with the bench's 16 stepped windows as they were before the ff wrap times moved (ff windows from 2.995 ns). Schematic, kit cells on their layout capacitance. The last two columns are `make ring-wraps` (36 stepped windows) at tt on the same commit and at ff on commit 6f1415d, whose ff windows aim at the wrap times measured in the ff column's stepped windows (section Bench). Both commits carry the same netlist. The bench itself at ff on commit 6f1415d (16 steps, the new ff windows) ended 14 windows on a wrap (5 to 105 ps before the close) with every other figure as in the ff column, count_errors 1 of 39 from the same window.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | tt, 36 steps | ff, 36 steps |
|---|---|---|---|---|---|
| t_osc_ps / step_ps | 575.0 / 95.8 | 859.7 / 143.3 | 434.3 / 72.4 | 575.0 / 95.8 | 434.3 / 72.4 |
| pick_delay_ps / pick_delay_max_ps | 683 / 731 | 1021 / 1854 | 608 / 970 | 683 / 731 | 608 / 970 |
| positions_200m45 / reach_counts | 23 / 7 | 15 / -1 | 24 / 8 | 23 / 7 | 24 / 8 |
| periods_100m55 / headroom_counts | 10 / 21 | 7 / 24 | 13 / 18 | 10 / 21 | 13 / 18 |
| pick_errors | 0 | 7 | 1 | 0 | 1 |
| short_gap_errors / raw_position_drops | 0 / 0 | 2 / 0 | 0 / 1 | 0 / 0 | 0 / 1 |
| strobe_margin_ps | 274 | -600 | 666 | 274 | 666 |
| count_errors / count_windows | 2 / 39 | 10 / 39 | 1 / 39 | 1 / 59 | 1 / 59 |
| wrap_windows, lead of the wrap (ps) | 10, 8 to 139 | 9, 24 to 138 | 0 | 26, 11 to 382 | 25, 23 to 195 |
| count outputs settled before posclk, least (ps) | 411 | 568 | 162 | 421 | 162 |

No window at any corner read part of a carry, and no count was off by more than one. Every count error is a last n0 rise that the close cut short (taps 010, one short, the rise 44 to 57 ps before the close at tt, 34 to 96 ps at ss and 33 ps at ff, the last in a window before the stepped ones), except the two ss windows after a 2.25 ns gated time, which lost their first rise to the counter clear. The gate pin rises in about 300 ps at ss, so the NOR starts to pull n0 down well before the pin crosses mid-supply. A probe run at ss saw such an n0 peak at 1.19 V with t0 reaching only 0.5 V, so neither the Johnson stage nor the tap flop took it. No count register can fix these, because the rise never reaches counter A.

Against the floorplan-load runs, reach, headroom and pick errors are the same at every corner, and the strobe margin is within 1 ps at tt and ff and 10 ps lower at ss. The branch point (commit eeadbac) rerun at ss on the same deck, as bench `ring` through a copy of signoff/estrel.toml whose deck includes that revision's spice/ring_half.sp, gave a strobe margin of -589 ps and 8 count errors. They fall in the same windows as here except windows 2 and 39, whose last n0 rise led the close by 105 and 9 ps there (taken, or in flight) and by 87 and 34 ps here. The same window's lead moves by up to 25 ps between the two runs, which is the numerical error of the bench's step (section Numerical error), and the number of cut-short rises moves with it. The branch point rerun the same way at ff read no count error (window 16 led by 47 ps there, taps 110, and by 33 ps here), 2 raw position drops against 1 here, and a strobe margin of 667 ps. Its TSPC count register's outputs settled at least 333 ps (ss) and 145 ps (ff) before posclk, against 568 and 162 ps for the latches (411 ps at tt, where the branch point was not rerun). The ss supply sensitivity again stopped on the log argument and is not given. The runs took 19.9 (tt), 17.3 (ss) and 19.0 (ff) minutes, and 26.6 (tt) and 29.6 (ff) minutes with 36 steps, 1.64 GB each, two at a time. The windows before the stepped ones are the same in the 16 and 36-step decks, so those rows repeat.

### Floorplan loads

The `ring` bench at every corner in one `signoff run` of signoff/estrel.toml on commit d5a6e11: ring_half carries the wire loads of its own floorplan, and the bench's stand-ins the clock, pick, target and control loads of the core's floorplan (doc/core.md), with the live pick on REPL2's selector copy alone. Schematic, kit cells on their layout capacitance, 16 stepped windows a corner.

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| step_ps | 96.1 | 143.4 | 72.6 |
| pick_delay_ps / pick_delay_max_ps | 682 / 726 | 1021 / 1844 | 604 / 960 |
| positions_200m45 / reach_counts | 23 / 7 | 15 / -1 | 24 / 8 |
| headroom_counts | 21 | 24 | 18 |
| pick_errors | 0 | 7 | 1 |
| strobe_margin_ps | 273 | -589 | 667 |
| count_errors / count_windows | 2 / 39 | 8 / 39 | 0 / 39 |

The ss margins are lost as on the loads before (reach -1, pick errors, a strobe inside the next window), and restoring them is the next piece of work. The two count errors at tt are one short with the taps at 010, from a last n0 rise 40 to 45 ps before the close.

### Loads before the floorplan

Figures from bench/ring.sp on the schematic with the kit cells simulated on their own layout's extracted capacitance, k = 14, on the revision before the floorplan loads (branch commit 756f05c). The ff column is the bench as committed (`signoff sim signoff/estrel.toml ring --corner ff_125C_1v89`, 16 stepped windows). The tt and ss columns are the 36-step deck of `make ring-wraps`, run as bench `ring` before the bench went to 16 steps: ss through signoff/estrel.toml, tt through build/ring_old/estrel.toml, a copy whose deck includes the revision before's spice/ring_half.sp (the same netlist, older comments) and whose ss windows still had 2.3 ns of gated time. The tt and ss runs of the 16-step bench were not made. The count figures come from bench/ring_figures.py on each run's waveform (with --wrap-steps 36 for tt and ss).

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| t_osc_ps | 567.6 | 846.8 | 420.9 |
| t_first_ps | 151.9 | 229.9 | 77.7 |
| step_ps | 94.6 | 141.1 | 70.1 |
| supply_sensitivity | -1.68 | -1.66 | -1.11 |
| pick_held_ps / pick_live_ps, mean | 660 / 680 | 953 / 1058 | 540 / 555 |
| pick_delay_ps / pick_delay_max_ps | 670 / 730 | 999 / 1856 | 548 / 603 |
| pick_delay_spread_ps | 106 | 979 | 99 |
| positions_200m45 / reach_counts | 23 / 7 | 15 / -1 | 24 / 8 |
| periods_100m55 / headroom_counts | 10 / 21 | 7 / 24 | 13 / 18 |
| overflow_errors | 0 | 0 | 0 |
| raw_position_drops | 1 | 0 | 2 |
| short_gap_errors | 0 | 2 | 0 |
| live_idle_errors | 0 | 0 | 0 |
| pick_errors | 0 | 6 | 3 |
| gate_skew_h_ps / gate_skew_l_ps | 7.9 / 21.5 | -1.3 / 30.3 | 2.0 / 21.7 |
| strobe_delay_ps / strobe_margin_ps | 1982 / 264 | 2849 / -616 | 1580 / 670 |
| count_errors / count_windows | 0 / 59 | 9 / 59 | 2 / 39 |
| wrap_windows | 29 | 28 | 3 |
| wrap_lead_min_ps / wrap_lead_max_ps | 8 / 465 | 10 / 425 | 11 / 49 |

The base figures (every row above count_errors) are the same as those of probe runs of the revision before (bench `probe`, the deck before the stepped windows), because the netlist and the windows before the stepped ones are the same.

### Counter wraps

No window read the carry bubble at any corner: no count was off by more than one, so the binary stage never showed part of a carry.
- tt: every count was the ring's own in 59 windows, 29 of them ending on the count-8 wrap with its n0 rise from 8 to 465 ps before the close. Where the rise came within about 70 ps of the close A read 7 with the taps at 010 or 110, which B's parity resolves.
- ss: 28 windows ended on the count-4 wrap (rise 10 to 425 ps before the close) and none read part of a carry. Five of them (rise 33 to 83 ps before the close) and windows 4 and 12 read one short with the taps at 010: the last n0 rise fell again before the taps sampled, so neither the taps nor A took it and the position is consistent, but the check counts it. Windows 21 and 22 lost their first n0 rise to the counter clear after a 2.25 ns gated time (section Open items). With 2.3 ns of gated time after the stepped windows every stepped window at ss lost its first rise as well (28 errors in a run before the 3.3 ns gated time), which is why ss takes 3.3 ns.
- ff: the wraps came about 60 ps later in the stepped block than t_first and t_osc from the 100 MHz windows predict, so only 3 of the 16 windows ended on a wrap (rise 11 to 49 ps before the close), and the rest ended one rise short of it. Windows 5 and 29 read one short with the taps at 010 and the rise 31 and 36 ps before the close, as at ss. The 36-step run at ff ran into the 25-minute limit and gave no figures.

The run cost, one ngspice thread and two runs side by side on a shared machine: tt 36 steps 22.9 min wall (22.8 CPU-minutes), ss 36 steps 22.4 min (22.3), ff 16 steps 19.5 min (19.4), ff 36 steps over 25 min; 1.98 GB each. The deck before the stepped windows alone took 10.4, 9.0 and 11.3 min.

### Numerical error

The ring bench limits ngspice's time step to 0.2 ns. We ran its windows before the stepped ones at tt with a 0.05 ns limit (`make ring-step-check`, bench `ring` through build/ring_step/estrel.toml, this revision's netlist) and compared them with the tt run above.

| Figure | 0.2 ns | 0.05 ns | Difference |
|---|---|---|---|
| t_osc_ps | 567.6 | 555.7 | −11.9 ps (−2.1%) |
| step_ps | 94.6 | 92.6 | −2.0 ps |
| pick_held_ps, mean | 660 | 648 | −12 ps |
| pick_delay_ps / pick_delay_max_ps | 670 / 730 | 654 / 696 | −16 / −34 ps |
| strobe_delay_ps | 1982 | 1922 | −60 ps |
| strobe_margin_ps | 264 | 320 | +56 ps |

positions_200m45 (23), pick_errors (0) and raw_position_drops (1) did not move. At the bench's step the ring runs about 2% slow, the pick delays read 12 to 34 ps long and the strobe about 60 ps late, so the strobe margin reads 56 ps short. Figures near single edges are therefore good to about 2% or 30 ps at the bench's step, and the long strobe line to about 60 ps.

### Revision before the kit cells' layout capacitance

Figures from bench/ring.sp on plain kit SPICE, k = 14, on the revision that moved the tap capture (taps sampled two inv_2 after the close). Each corner ran as `signoff sim signoff/estrel.toml ring --corner NAME` (ff and tt from build/ring_ff.toml, an unchanged copy, so that two could run at once). The edge times below come from bench `rq` (build/rq_CORNER.toml), the same deck with three more vectors saved and written to a file, which printed exactly the bench's figures at every corner. The last column is the revision before, rerun at ss on the same head as bench `ro` (the old capture, same extra vectors).

| Figure | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | ss, capture on the gate pin |
|---|---|---|---|---|
| t_osc_ps | 528 | 781 | 399 | 784 |
| t_first_ps | 144 | 230 | 96 | 219 |
| step_ps | 88.1 | 130.2 | 66.5 | 130.7 |
| supply_sensitivity | -1.35 | -1.35 | -0.78 | -1.19 |
| pick_held_ps / pick_live_ps, mean | 536 / 556 | 751 / 787 | 445 / 462 | 757 / 780 |
| pick_delay_max_ps / spread | 586 / 92 | 882 / 204 | 495 / 77 | 816 / 124 |
| positions_200m45 / reach_counts | 24 / 8 | 16 / 0 | 33 / 17 | 15 / -1 |
| periods_100m55 / headroom_counts | 11 / 20 | 7 / 24 | 14 / 17 | 7 / 24 |
| overflow_errors | 0 | 0 | 0 | 0 |
| raw_position_drops | 0 | 0 | 0 | 0 |
| short_gap_errors | 0 | 0 | 0 | 0 |
| live_idle_errors | 0 | 0 | 0 | 0 |
| pick_errors | 0 | 1 | 0 | 0 |
| gate_skew_h_ps / gate_skew_l_ps | 12.0 / 9.4 | 23.0 / 17.1 | 8.5 / 11.7 | 25.9 / 14.9 |
| strobe_delay_ps / strobe_margin_ps | 1551 / 685 | 2173 / 60 | 1276 / 961 | 2188 / 46 |

gate_skew is the gate's low time less the reference phase it follows, at the pin, for gate_h and gate_l. strobe_delay runs from the close at the gate pin to the strobe's rising edge, and strobe_margin from there to the next window's opening at 200 MHz, 55%.

### Sampling point of the taps

We wrote n0, n1, n2, the gate pin and the captured taps to a file in the `rq` and `ro` runs and found, in every window, which ring transitions the capture had taken. The times are from the transition's mid-supply crossing to the gate pin's, negative before the close.

| | tt (rq) | ss (rq) | ff (rq) | ss, old (ro) | ff, old (ro) |
|---|---|---|---|---|---|
| latest transition caught (ps) | +35 | +17 | +6 | -92 | -29 (+34 where n0 rose just before the close) |
| earliest transition missed (ps) | -21 | +6 | +8 | -131 | -37 |
| 16th transition, 2.28 ns windows at ss (ps) | | -78 to -143, caught | | -77 to -110, missed | |
| forced n0 fall of a steady-high n0 (ps) | +47 to +79 | +91 to +96 | +38 to +73 | | |

A flop takes a falling D later than a rising one and each flop has its own edge, so the caught and missed ranges overlap. With the two inverters the taps are sampled within about 35 ps of the close at every corner, and no forced n0 fall of a steady-high n0 was caught. An n0 that rises just before the close and is pulled down 17 to 35 ps after it (tt) can be read either way. Both readings lie within one position of the transition in flight, as the core logic expects.

The old capture sampled 75 to 130 ps before the close at ss and about 30 to 40 ps before it at ff. A kit buffer in place of the two inverters (147 ps at ss) sampled up to 60 ps after the close at ss and ff and read 17 positions at ss, but at ff it reached the forced n0 fall, and a lighter gate pin clipped counter B's clock in one window (raw_position_drops 1). Latches closed by the gate pin sampled 100 to 200 ps before the close at ss (14 positions). Both are in the failure note "Ring half: tap capture lost the last transition at ss".

### Picks

Held and live picks are as before within the noise of the runs. The ff means of the revision before (463 / 485 ps) held two picks that fired a period late; without them they were 440 / 458 ps in the `ro` run at ff.

The pick error at ss is the live pick of a period-0, tap-6 target in the stepped series (window 17, 882 ps against a live mean of 787 ps). It is a slow pick, not a pick on the wrong transition: the same pick took 816 ps in the `ro` run at ss and 884 ps with the kit buffer. The tap-4 picks in period 0 that fired a period late at ff in every earlier run took 476 and 495 ps in the runs of this revision. Both are the first-pulse runt of failure note "Ring half: period-0 picks a period late at ff", whose outcome moves with small changes of the gate pin's load and of the bias state, so neither is fixed.

### Other figures

The first 100 MHz, 55% window after the start window reads the same count as the windows after it at ss and ff (7 and 14), and at tt a count of 10 at position 60 against 11 at position 61 in the next window, the same position within one (failure note "Ring half: count register settled after posclk at ss"). A scratch copy of the deck with the start window stretched to 9.5 ns (start count 25, so k2 is cleared after it) read 14 with no overflow in the next window at ff, 17 counts of headroom, on an earlier revision.

The strobe margin at ss was 46 ps with the old capture on this head and 60 ps on this revision, against 41 to 69 ps across earlier probe runs, so we read it as noise of BIAS's settling, not as an effect of the capture.

The supply sensitivity is lower than in the block runs because BIAS, with every starved stage of the bench on it, has not settled to the new supply in the 2 to 4 ns between the supply step and the window. It is a transient figure (the block runs gave -1.52, -1.82 and -1.32), and the ripple bench should measure S at the ripple frequency instead. Across the runs of this work it moved between -1.19 and -1.78 at ss and between -0.62 and -1.23 at ff, and t_first between 219 and 231 ps at ss, so both carry noise of the settling.

The runs took 8 to 9 minutes of wall time a corner, two at a time on a shared machine, with one ngspice thread each. ngspice took time steps of about 40 to 60 ps at ff under the deck's 0.2 ns limit, which is coarse against a 66 ps ring step, so figures near single edges are rough.

## Choice of k

k enters three rules ("Costing of the fine path and the choice of k", section Rules). D0 is the costing note's D0 with its held pick delay replaced by the held pick mean above, and τ is taken from the costing note's block runs. The rules leave out where the taps are sampled against the close: a sampling point e before the close adds e to the low-end margin and takes it from the high-end margin. With the capture of the revision before e was within about 35 ps of zero at every corner, so the rules hold as written. On this revision n1 and n2 are sampled 30 to 60 ps before the close at ss and within about 20 ps of it at ff (section Tap capture), which the table below does not include yet. The old capture had e of about 75 to 130 ps at ss and 30 to 40 ps at ff, which the margins of the revision before did not show.

| Margin beyond the 50 ps (ps) | tt | ss | ff |
|---|---|---|---|
| s (ps), this bench | 88.1 | 130.2 | 66.5 |
| D0 (ps) | 1062 | 1475 | 864 |
| low end, k ≥ | 13.6 | 12.7 | 14.8 |
| high end, k ≤ | 16.3 | 16.0 | 17.1 |
| k = 14: low end / high end / reach | 33 / 200 / 8 | 168 / 254 / 0 | -50 / 203 / 17 |
| k = 15: low end / high end / reach | 121 / 112 / 7 | 298 / 124 / -1 | 17 / 136 / 16 |
| k = 16: low end / high end / reach | 209 / 24 / 6 | 428 / -6 / -2 | 83 / 70 / 15 |

Reach is positions at 200 MHz, 45% less (k + 2).

No k meets all three rules at every corner. k = 14 meets the reach and the high end at every corner and the low end at tt and ss, and misses the low end at ff by 50 ps. k = 15 meets the low end and the high end at every corner and the reach at tt and ff, and misses the reach at ss by one position (16 against 17). k = 16 misses the high end at ss and the reach at ss by two positions. The ff shortfall at k = 14 is smaller than the 75 ps in the note before because that figure took the ff pick mean with its two late picks. Note that the old capture's e of 30 to 40 ps at ff would have cut the shortfall to about 10 to 20 ps. The new capture gives that up to win the 16th position at ss.

The corners pull the sampling point apart. A later capture reaches 17 positions at ss (the kit buffer did), but it samples 30 to 60 ps after the close at ff, which takes as much from the ff low end at k = 15 (17 ps to spare) and brings the forced n0 fall into reach. An earlier capture would give the ff low end the 50 ps it lacks at k = 14 only by sampling about 50 ps before the close at ff, that is about 100 ps before it at ss, which loses the 16th position again. A delay that scales with the corners cannot do both, so k stays at 14. Either the pick path at ff must lose about 50 ps (k = 14), or the ring at ss must gain one position, about 130 ps of window (k = 15).

## Open items

- An n0 rise that the close cuts short before n1 follows it is no longer a count error (section Bench), and the bench prints cut_short_rises. An n0 rise that n1 followed but that the capture then read through the forced n0 fall (taps 010, one short) still is.
- At ss the counter clear ends 2.8 to 3.1 ns after the close (ring-taps deck on the old capture, the chain unchanged), so a window after a 2.25 ns gated time loses its first n0 rise and reads one short (short_gap_errors 2 and two of count_errors at ss, failure note "Ring half: clears ran into the next window at 200 MHz, 55%"). In those runs the chain's buffers took 157 to 170 ps each at ss and 84 to 88 ps at ff, and counter B settled within 294 ps (ss) and 210 ps (ff) of the close. A sequence that ends within 2.2 ns at ss is drafted but not run: count and overflow latches open from 2 to 9 buffers, closed by a nor2 rather than and2b_1 and buf_8 (which take 250 ps at ff and 440 ps at ss from buffer 10 to the latch gates), parity clocked at 6, posclk at 11 as now, and the overflow and counter clears from an inverter chain on buffer 9, with the overflow flop read through a latch and an or2 so that it can clear before posclk. It needs a run at every corner.
- The bench still loads the live pick with two SELs and two return inverters, which the chip no longer has (REPL2's SEL alone), so pick_live_ps reads long against the chip.
- The bench's figures carry about 2% or 30 ps of numerical error at its 0.2 ns largest step, and the strobe about 60 ps (section Numerical error).
- No k meets the costing rules. At k = 14 the low end at ff is about 50 ps short, and at k = 15 ss has 16 positions at 200 MHz, 45%, one short of k + 2 (section Choice of k).
- Period-0 picks whose first pclk pulse is a runt: one slow live pick at ss in this revision, period-late picks at ff before it (failure note "Ring half: period-0 picks a period late at ff").
- An n0 fall that comes with the close can clip fb at ff. The parity waits 8 buffers for B to settle, and its TSPC output then rises close to posclk at ss (failure notes "Ring half: parity misread at ff after the count register moved earlier" and "Ring half: count register settled after posclk at ss"). fb lags n0 by 120 to 170 ps at ff, so an n0 fall up to about 180 ps before the close already gives a shortened fb pulse, and a slightly lighter gate pin turned this into a wrong parity in one window (failure note "Ring half: tap capture lost the last transition at ss").
- flag_errors and position_jumps are not printed. They need the core logic (short, held position) in the bench, and it is not in it yet.
- The strobe margin at ss, 200 MHz, 55% is −616 ps with the kit cells' layout capacitance (60 ps on plain kit SPICE). The strobe must also stay after the bank inputs settle (posclk to bank inputs 0.62 to 0.82 ns at the slow corner, against 0.84 ns of strobe line), so it cannot move much earlier.
- The first window after power-up has no valid count, because only a close clears the counters.
- The ring half already fails at the crossings: at ss, 125 °C, 1.71 V the H window at 200 MHz, 45% decodes below k + 2 and windows are misread by a ring period; at ss, -40 °C, 1.71 V with low passives and at ff, 125 °C, 1.71 V windows are misread by two positions or more; at both slow crossings the L strobe comes after its next window opens. The other blocks have not been run there.
- A target must still settle before the window opens, through the kreg preset (nor3 and and2) and the enable clears (inverter and nand2). The bench changes the targets 1 ns before the window opens and every pick fired on its target, but the least settling time was not measured.
- The model bench at tt (`signoff sim` with a copy of signoff/estrel.toml, bench `model`) fits t_pick = 519 ps on the lean-pick revision against 550 ps before, and t_posclk = 792 ps against 763 ps. The model then gives a phase error of 46.7 ps and a relock of 31 cycles, against 25.8 ps and 9 cycles before. The same model run with only t_pick set back to 550 ps gives 26.1 ps and 9 cycles, and the previous revision's fits give the same figures with this revision's logic and model, so the change comes from the fitted pick delay. The model's outcome moves irregularly with t_pick alone (530 ps: 36.2 ps phase error; 540 ps: no relock after the first frequency step; 550 ps: 26.1 ps; icarus, one jitter seed), which points at the model's own margins more than at the pick. It is not traced yet, and the model was not run on the new capture.
