# CTRL: a write before the reset synchronizer let go

## What failed

The loop deck's register host wrote en on the first `clk_half` edge after reset. CTRL's registers leave reset through a two-flop synchronizer, so they were still in reset on that edge and on the next, the write was lost and `run` never rose. Nothing in CTRL or its notes said when the port first takes a write, and the host's default (edge 4) hid it.

## Fix

doc/ctrl.md gives the start-up timing: edges 1 and 2 after the release are ignored and CTRL reads back zero, edge 3 is the first that takes a write. The host writes on edge 3 by default and prints a line for any scripted write before it. The logic bench holds a write on edges 1 and 2 and checks that it is ignored, then that a write on edge 3 raises `run` and `acquire` on that edge and locks. A planted bug with a one-flop synchronizer is caught.

The start-up hold-off has since moved the first accepted write to edge 51 (CTRL: first write before BIAS has settled). Edges 1 and 2 are still the synchronizer's.
