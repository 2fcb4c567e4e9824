# Ring half: tap capture lost the last transition at ss

## What failed

At ss_n40C_1v71 every 200 MHz, 45% window of the ring bench held 16 transitions before the close, but the tap flops (dfxtp_1 clocked from the gate pin) caught only 15, so the bench read 15 positions against the k + 2 = 16 that the reach rule asks for at k = 14. The 16th transition came 83 to 111 ps before the close at the gate pin.

## Cause

The dfxtp_1 setup time at ss is longer than the time from the last transition to the close. A flop takes a falling D later than a rising one, so the sampling point depends on the node and the edge: at ss the old capture sampled 75 to 130 ps before the close, at ff about 30 to 40 ps before it.

The sampling point cannot simply move late. After the close the NOR pulls n0 low within one NOR delay, and a flop that catches this forced fall reads (0,1,0) for (1,1,0), one position low, or the invalid (0,0,0) for (1,0,0). The forced fall of a steady-high n0 crossed mid-supply 38 to 73 ps after the close at ff and 78 to 96 ps after it at ss in the runs below.

## What was tried

| Capture | Run | Sampling point against the close | Result |
|---|---|---|---|
| dfxtp_1 through a buf_1 (147 ps at ss, 86 ps at ff) | rq, ss and ff | ss: rising D +59 to +88 ps, falling D 0 to +33 ps; ff: rising D +60 to +78 ps, falling D about +27 ps | 17 positions at ss, but at ff the sampling point reached the forced n0 fall, and one window of the stepped series read its parity wrong (raw_position_drops 1) |
| dlxtn_1 latches closed by the gate pin | rl, ss | 100 to 200 ps before the close, and some short windows read the collapsed state | 14 positions at ss, worse than before |

The parity error at ff with the buf_1 is counter B's clipped clock (failure note "Ring half: parity misread at ff after the count register moved earlier"): the window's last n0 fall came 179 ps before the close, fb lags n0 by 120 to 170 ps at ff, and the gate pin, now lighter by the three flop clocks, cut the fb pulse to about 108 ps. The old capture read the same window right.

## Fix

The tap flops are clocked through two inv_2 (94 ps at ss, 60 ps at ff into the three flop clocks, from a separate run of the candidates with a 97 ps gate edge). The first inv_2 loads the gate pin about as much as the three flop clocks did. `fired` stays on the gate pin. The ring bench then read 16 positions at ss (reach 0), 24 at tt and 33 at ff, with no position drop at any corner, and the taps were sampled within about 35 ps of the close. The figures and the runs are in the ring note, section Results.
