# Ring half: first window not cleared at ff

## What failed

In CI's `signoff run` the ring bench at ff_125C_1v89 printed headroom_counts = 0 and overflow_errors = 1. Its window log shows the start window reading a count of 23 and the first 100 MHz, 55% window after it reading 31 with overflow set, while every later window of that kind read 14. Three design runs of the same deck at ff gave 17 counts of headroom.

## Cause

Not found yet. The first window after the start window counted on from the start window's count, so the counter's clear after that close did not take, or ended after the next window had opened. The close sequence (posclk 11 buffers after the close, counter clears from 12 to 16, overflow from 13 to 17) leaves little margin at ff, and a change of a few picoseconds in the time steps is enough to move the outcome.

## Fix

To come: retime the clear so that it ends with margin before the next window opens at every corner, and rerun the ring bench at ff. Until then ring_headroom stands in signoff/pending.
