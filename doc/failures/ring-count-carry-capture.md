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

## Attempted fix

We clocked the binary stage from t0 as well, each flop taking k + 1 through a kit mux2_1 in the Johnson state 01, so that it would move on the same n0 edge as the wrap. In the ring bench at tt it read a wrong count in 34 of 59 windows (10 for 14, 4 for 0, and 12 or 4 for 8 in the stepped windows). A probe run with the flops' nodes saved showed why: the select s01 settles about 340 ps after t0 (j clock-to-output and a heavily loaded nor2_2) and the mux another 250 ps after that, so the binary flops' inputs arrive about one ring period late at tt, and each binary flop took the enable of the period before. It was taken out.

## Status

Open. The revision keeps the wrap-clocked binary stage. The next step we see is a binary stage on t0 whose enable comes from a flop of its own (the state 01 registered from s11), which removes the nor2_2 from the path and leaves a TSPC clock-to-output time and the mux, about 400 ps at tt against a 568 ps period, and 300 ps at ff against 421 ps. It must also read a clipped last n0 pulse the same way as the Johnson stage does.

## Check

The ring bench now counts the n0 rises of every window in range from the waveform and compares them with the registered count (count_errors). A count one off is accepted only where the core logic takes B's parity for A's lowest bit (taps 110, 100 or 010) or where the n0 rise lies within 30 ps of the close. Each corner steps windows in 15 ps across every Johnson wrap that a window of 2.25 to 5.5 ns can end on, 16 in the bench and 36 in `make ring-wraps` (ring note, section Bench). The stepped bench caught the attempted fix at once (34 wrong counts at tt).

On this revision, with the kit cells' layout capacitance, no window read part of a carry: tt read every count right over 29 windows ending on the count-8 wrap (rise 8 to 465 ps before the close), ss none over 28 windows on the count-4 wrap (10 to 425 ps), and ff none over the 3 windows that ended on a wrap (11 to 49 ps). The remaining count errors are one short with the taps at 010, from a last n0 rise that fell before the taps sampled, and at ss two windows after a 2.25 ns gated time (ring note, section Counter wraps). The margin at ff is the smallest, and the ff stepping missed most of its wraps, so the capture stays open until a fix passes the stepping at every corner.
