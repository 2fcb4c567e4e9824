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

## Status

Open. The revision keeps the wrap-clocked binary stage. A binary stage on t0 settles within 300 ps (ff) and 510 ps (ss) of its n0 rise, so a wrap at the close would settle at least 432 ps (ff) and 739 ps (ss) before cntclk, against 113 and 186 ps for the wrap-clocked stage, and its enable and select paths have 113 ps or more to spare at ff. It needs a t0 that keeps its delay from n0 with five more clocks, without more load on tc0b or on n0, before it can be tried again. Driving the binary stage from a separate t0 copy would let a clipped last pulse reach the Johnson and binary stages differently.

## Check

The ring bench now counts the n0 rises of every window in range from the waveform and compares them with the registered count (count_errors). A count one off is accepted only where the core logic takes B's parity for A's lowest bit (taps 110, 100 or 010) or where the n0 rise lies within 30 ps of the close. Each corner steps windows in 15 ps across every Johnson wrap that a window of 2.25 to 5.5 ns can end on, 16 in the bench and 36 in `make ring-wraps` (ring note, section Bench). The stepped bench caught the attempted fix at once (34 wrong counts at tt).

On this revision, with the kit cells' layout capacitance, no window read part of a carry: tt read every count right over 29 windows ending on the count-8 wrap (rise 8 to 465 ps before the close), ss none over 28 windows on the count-4 wrap (10 to 425 ps), and ff none over the 3 windows that ended on a wrap (11 to 49 ps). The remaining count errors are one short with the taps at 010, from a last n0 rise that fell before the taps sampled, and at ss two windows after a 2.25 ns gated time (ring note, section Counter wraps). The margin at ff is the smallest, and the ff stepping missed most of its wraps, so the capture stays open until a fix passes the stepping at every corner.
