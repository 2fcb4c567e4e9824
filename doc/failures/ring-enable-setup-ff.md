# Ring half: period enable missed at ff

The rising-edge period enable catches [A == v] on t0p, which lagged the counter clock t0 by one kit buffer. The catch relies on the compare, which settles after the counter moves, still showing the previous period's value at the next t0p edge. At ff_125C_1v89 the compare took about 396 ps from t0 to settle in a probe run, against a ring period of 398 ps, so it rose only 27 ps after the next t0 edge and the enable flop missed it. The ring bench then showed seven missed or late picks at ff.

t0p now lags t0 by two kit buffers. The same bench gives no misses at any corner, but two tap-6 picks in period 0 now fire a period late at ff, so the lag has moved the margin from one enable to the other rather than widened it. The compare path itself is what needs to get shorter.
