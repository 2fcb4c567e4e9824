# Ring half: first window not cleared at ff

## What failed

In CI's `signoff run` the ring bench at ff_125C_1v89 printed headroom_counts = 0 and overflow_errors = 1. Its window log shows the start window reading a count of 23 and the first 100 MHz, 55% window after it reading 31 with overflow set, while every later window of that kind read 14. Three design runs of the same deck at ff gave 17 counts of headroom.

## Cause

Two faults of the close sequence meet in that window.

- The overflow flop is clocked by k2b. Clearing the counters after a window whose k2 is high (any count of 16 or more, as the start window's 23) makes k2b rise, and the overflow clear, from 13 to 17 buffers after the close, had to cover that edge. At ff the four buffers last about 160 ps, and the edge comes from the TSPC clear of k2 through its own output stage, so a small shift of the time steps put it after the end of the clear and set overflow. The design runs had start counts below 16, with no such edge.
- The count register loaded only about 70 ps before posclk and its TSPC outputs are slow to rise (failure note "Ring half: count register settled after posclk at ss"). A window whose count differs from the one before could then be read as a mix of the two counts, as 31 is of 23 and 14.

## Fix

The overflow clear now starts 13 buffers after the close and lasts until 13 buffers after the next window opens (ovfclrb is b13 inverted), so any edge from clearing k2 in the gated time falls inside it. A real wrap needs 32 ring periods of a window, far after the clear ends. The count register now loads 6 buffers after the close.

A scratch copy of the ring bench with the start window stretched to 9.5 ns ran at ff on a revision with both fixes (its parity still on the 6-buffer pulse). The start window read 25, so k2 was cleared after it, and the next window read 14 with overflow low, 17 counts of headroom. We did not run the stretched deck on the old close sequence, so the first cause is inferred from the circuit and CI's log, not reproduced.
