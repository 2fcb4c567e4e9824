# Core logic: a D that moved during F cost two windows

## What failed

A transistor run of the whole DLL at tt, with the logic as RTL, locked about nine reference cycles after the enabling edge, against the limit of eight. The L half loaded its set in three windows after the `acquire` edge took effect. The H half's first window on its new live target read a TDC word of all zeros although its live pick fired, and every later window read D = 3. The logic took the zeros as the D window, so REPL2 ran the F window at D = 0. That window read D = 3, two or more away, and the measurement restarted from MEASURE_D. While the restart's D window ran, REPL2 was still held at D = 0, because `d_repl` followed the TDC only in D windows, so a second window went by before an F window could run at D = 3. `valid_h` rose two windows (10 ns) later than it would have with a clean first reading.

The logic's stale-window rule was not at fault. The window that still ran the previous live target was marked stale and its reading was never used as D, in both halves.

## Fix

A D that moves during F is now a retry rather than a restart. `d_repl` follows the TDC word in every window of a measurement, so REPL2 in the window after a failed F window already runs at that window's D, and that window is judged as F again. The D used in an F window is always the reading of the window before, which ran the held live target. A retry counts towards `RESTART_LIMIT` as a restart does. The testbench repeats the H sequence (a stale window of zeros, a first window of zeros, then D = 3) and loads in seven windows with one retry. The old logic took eight. The all-zero reading itself was the previous window's word: the H half's TDC word settled up to 48 ps after `posclk_h`, so `posclk_h` caught the word of the window that had no live pick. That is a timing fault between REPL1 and `posclk`, not a logic one, and it still costs the one window.
