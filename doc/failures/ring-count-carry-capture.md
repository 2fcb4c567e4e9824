# Ring half: count register caught the binary stage while it carried

## What failed

A run of the loop deck at tt, at a reference frequency and duty between the benched ones, acquired in 9 cycles and went to bypass. From then on the L half's held pick never fired and ckdll stayed low. The L half's count register had read 12 for a window of 8 n0 rises. A ring half driven through REFBUF at tt read 12 for windows of 3.875 and 3.888 ns and the right count at 3.860 and 3.916 ns. With 12 the held target lies beyond the window's end, so the pick can never fire. At tt this hits a band about 1 MHz wide for each half somewhere between 115 and 142 MHz, depending on duty.

## Cause

Counter A is a Johnson stage (mod 4) on t0 followed by a binary stage clocked by the Johnson wrap (kclk from j2). The binary stage therefore moves only after a second TSPC clock-to-output time, and its bits move one after another. When the last n0 rise of a window wraps A from 7 to 8 shortly before the close, k1 rose 533 ps and k0 fell 584 ps after the close in the loop, and the count register loaded at 640 ps, between the two. It read k = 3 with the Johnson state 00, which is 12. B's parity cannot repair this, because the core logic uses it only to move A by one.

We measured the carry in probe runs of the ring bench on the revision before (`signoff sim` with a copy of signoff/estrel.toml, bench `probe`, the ring deck with the counter's nodes saved, kit cells with their layout capacitance). The times run from the n0 rise of a wrap to the last binary bit's mid-supply crossing, over every wrap of the run, and from the close at the gate pin to cntclk's rising crossing in every window of 2.25 ns or more.

| | tt_025C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| n0 rise to j2 falling (ps) | 311 to 372 | 409 to 544 | 265 to 305 |
| n0 rise to the binary stage settled (ps) | 612 to 729 | 819 to 1036 | 517 to 613 |
| close to cntclk (ps) | 875 to 973 | 1222 to 1450 | 726 to 808 |
| count outputs settled to posclk, least (ps) | 210 | 309 | 125 |

With the kit cells' layout capacitance the buffer chain is slower than it was in the loop run, so in the ring bench a wrap at the close settles 146 ps (tt), 186 ps (ss) and 113 ps (ff) before cntclk, less the register's setup time. An n0 rise in flight at the close settles later still. One buffer more for the count register would cost the ff posclk margin about 90 of its 125 ps, and posclk cannot move, because the strobe and the counter clear follow it.

## First attempt

We clocked the binary stage from t0 as well, each flop taking k + 1 through a kit mux2_1 in the Johnson state 01, so that it would move on the same n0 edge as the wrap. In the ring bench at tt it read a wrong count in 34 of 59 windows (10 for 14, 4 for 0, and 12 or 4 for 8 in the stepped windows). A probe run with the flops' nodes saved showed why: the select s01 settles about 340 ps after t0 (j clock-to-output and a heavily loaded nor2_2) and the mux another 250 ps after that, so the binary flops' inputs arrive about one ring period late at tt, and each binary flop took the enable of the period before. It was taken out.

## Second attempt

We clocked every flop of counter A from t0, with the binary stage loading k + 1 in the state 01 alone, so that its bits would move on the same n0 rise as the Johnson wrap:

| Part | Cells | Purpose |
|---|---|---|
| k11n, k11 | nand2_1, inv_1 on j1 and j2 | the state 11, decoded apart from the compares |
| kup, kupn | two tspc_dffr on t0 | the state 01 in both polarities |
| k0n to k2n | three nand2_1 a bit | k + 1 (k0 inverted, k1d, k2d) with kup, k with kupn |
| t0 driver | inv_8 in place of the inv_4 | seven TSPC clocks instead of two |

kclk and its nand2_2 went, because t0 is low and still while the ring is gated. Two earlier versions failed in a probe at ff (bench `probe`, the ring bench's netlist with one 28 ns window and 16 windows stepped across the count-8 wrap, the counter's nodes written to a file). With one enable flop from s11 and a kit mux2_1 a bit, the mux took 127 to 232 ps from its select, and its outputs settled only 82 ps before the next t0 rise. With kup and kupn from s11 and the nand2 selects, the binary stage stuck at 7 in the 28 ns window, because s11 (the loaded nor2_2) rose about 320 ps after t0 and kupn's input, one inverter later, missed the next t0 rise.

The version in the first table ran as bench `rq` at ss and ff, the ring bench's deck with the counter's nodes saved as well (same windows and figures as the bench), on the kit cells' layout capacitance. The carry itself was fixed:

| | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|
| n0 rise to j2 falling (ps) | 484 to 536 | 295 to 314 |
| n0 rise to the binary stage settled (ps) | 415 to 510 | 238 to 300 |
| close to cntclk (ps) | 1249 to 1511 | 732 to 790 |
| enable decode settled before t0 (ps, least) | 367 | 113 |
| selects settled before the wrap's t0 (ps, least) | 453 | 163 |

It cost the counter its clipped last pulses, however. n0 rise to t0 took 229 to 283 ps at ss and 113 to 155 ps at ff. The branch point's t0 was not measured, but the inv_8 loads tc0b (an inv_2 on n0) twice as much as the inv_4 did and its seven clocks slow t0's own edge, so a short last n0 pulse is the more likely to die before t0. At ss the bench read 10 count errors in 39 windows against 8 for the branch point: windows 1 and 2 (100 MHz, 55%) read 6 for 7 with the taps at 010 and the last n0 rise 99 and 81 ps before the close, which the branch point counted, so periods_100m55 fell from 7 to 6. At ff the count check passed (0 of 39), but no stepped window ended on a wrap (wrap_windows 0), and seven held and live picks took 933 to 1010 ps, a ring period late (pick_errors 1, pick_delay_max_ps 1009.8 against a mean of 661). The ff branch point was not run on the present loads, so the late picks are not yet traced to the slower t0. The attempt was taken out.

| Figure, ring bench | ss, branch point | ss, second attempt | ff, second attempt |
|---|---|---|---|
| t_osc_ps | 860.5 | 860.9 | 431.4 |
| pick_held_ps / pick_live_ps | 992.9 / 1054.3 | 993.9 / 1053.9 | 692.6 / 624.1 |
| pick_delay_max_ps | 1843.5 | 1864.7 | 1009.8 |
| pick_errors | 7 | 7 | 1 |
| positions_200m45 / reach_counts | 15 / -1 | 15 / -1 | 24 / 8 |
| periods_100m55 / headroom_counts | 7 / 24 | 6 / 25 | 13 / 18 |
| strobe_margin_ps | -589.3 | -641.8 | 666.7 |
| count_errors / count_windows | 8 / 39 | 10 / 39 | 0 / 39 |
| wrap_windows | 9 | 8 | 0 |

Both ss runs stopped on the supply sensitivity, whose two periods the deck did not measure (ngspice: argument out of range for log), so signoff reported the ring rows as not measured. The figures above come from the deck's log and from bench/ring_figures.py run on the same run folder.

## Third attempt

We tried the binary stage on t0 once more, this time through its own clock buffer, so that t0 would keep its load and its delay. kclk became a buf_4 on t0 for the three binary flops, and each flop took k or k + 1 in the Johnson state 01 from a decode of the Johnson flops alone. The probe runs used bench `ring` through a copy of signoff/estrel.toml with the ring deck cut to BIAS's power-up, the start window and two 100 MHz windows, followed by the stepped windows (24 at ff from 70 ps after the predicted wrap, 16 at ss as in the bench) with the counter's nodes written out. The same cut deck on the branch point (16 stepped windows at ff) is the reference, and every run had the kit cells on their layout capacitance. The attempt's netlists were not committed.

| Figure, probe | ff, branch point | ff, nor2 and a22o decode | ff, and2 and nand2 decode | ss, and2 and nand2 decode |
|---|---|---|---|---|
| n0 rise to t0 rise (ps) | 98 to 115 | 102 to 121 | 103 to 121 | 182 to 223 |
| n0 rise to the binary stage settled (ps) | 539 to 594 | 346 to 402 | 351 to 405 | 577 to 593 |
| next state settled before kclk (ps, least) | | 28 | 27 | 270 |
| counts wrong by more than one | 0 of 17 | 0 of 17 | 1 of 25 | 0 of 17 |

t0 kept its delay within 3 ps and the carry settled about 190 ps sooner at ff, but the attempt failed twice over at ff. The decode was too slow: j1 fell 172 ps after t0, and the enable and the mux took another 320 ps with either set of gates (215 ps of it in the and2_1 alone), which left 27 ps before kclk. Worse, a window whose last n0 rise came 49 ps before the close read 4 for 8 with the taps at 110. The clipped t0 pulse clocked the Johnson stage into 00, but the buffer did not pass it, so the binary stage kept k = 1. This is the divergence that a separate t0 copy was expected to give, and a buffer on t0 is such a copy. With all six flops on t0 itself, a buf_4 from n0 (with the fb inverter cut to an inv_1, so that n0 keeps its load) gave t0 168 ps after n0 at ff in a small deck, against 112 ps for the present inv_2 and inv_4, which fails the condition that t0 keeps its delay. It was taken out.

## Fourth attempt: count latches

Rather than make the carry faster, we let the count register wait for it. The five count bits are now kit latches (dlxtp_1) on cntclk, which is high from 2 to 10 buffers after the close. Counter A and its clocks are unchanged, so the Johnson and binary stages still agree on every clipped pulse, and the latches follow a late carry until they close, 1.1 to 1.2 ns after the close at ff and 1.9 to 2.2 ns at ss. The latches are static and hold through a long gated time like the TSPC register did.

In the cut deck at ff with the latches open from 6 to 10 buffers, the binary stage settled at least 559 ps before the latches closed in every window, 7 of them ending on a wrap that A took 51 to 103 ps before the close. For a wrap at the close the register it replaces had 113 ps before cntclk rose. They closed at least 273 ps (ff) and 480 ps (ss) before the clear moved a counter bit. A latch takes 440 to 556 ps from its gate to its output at ss, against about 300 ps for the TSPC register, so with the opening at 6 buffers the outputs settled only 95 ps (ff) and 102 ps (ss) before posclk. The latches therefore open 2 buffers after the close, when the ring has stopped and only a late carry can still move a bit.

## Status

The carry capture is fixed by the fourth attempt at every corner (section Check). The binary stage still settles 517 to 613 ps after a wrap's n0 rise at ff, but the count latches close 1.1 to 1.2 ns after the close there, and the count outputs settle at least 162 ps before posclk at ff and 568 ps at ss, against 145 and 333 ps for the TSPC register in the same bench (ring note, section Count latches). The core logic reads the count as before. A binary stage on t0 stays out, because it needs a t0 that keeps its delay with five more clocks and no more load on tc0b or n0, on one clock net with the Johnson stage.

count_errors is still not zero at any corner, for causes outside the count register (section Check).

## Check

The ring bench counts the n0 rises of every window in range from the waveform and compares them with the registered count (count_errors). A count one off is accepted only where the core logic takes B's parity for A's lowest bit (taps 110, 100 or 010) or where the n0 rise lies within 30 ps of the close. Each corner steps windows in 15 ps across every Johnson wrap that a window of 2.25 to 5.5 ns can end on, 16 in the bench and 36 in `make ring-wraps` (ring note, section Bench). The stepped bench caught the first attempt at once (34 wrong counts at tt).

With the count latches (commit 9d480c3, kit cells on their layout capacitance) no window read part of a carry and no count was off by more than one:
- tt: 10 windows ended on the count-8 wrap in the bench (rise 8 to 139 ps before the close) and 26 in `make ring-wraps` (11 to 382 ps),
- ss: 9 windows ended on the count-4 wrap (24 to 138 ps),
- ff: none of the bench's windows ended on a wrap, because the ff wrap times in the deck were 130 and 190 ps early. With the deck's ff times taken from that run's stepped windows (commit 6f1415d), the bench at ff ended 14 windows on the count-8 and count-12 wraps (5 to 105 ps before the close) and `make ring-wraps` at ff 25 (23 to 195 ps).

The count errors left are last n0 rises that the close cut short and two windows at ss whose first rise was lost to the counter clear (ring note, section Count latches). Neither comes from the count register.
