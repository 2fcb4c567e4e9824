# Core logic: slip on a slow drift in track

## What failed

With the refresh measuring D and F for the live position held since acquisition, a window that drifted slowly in track ended in a slip. The live position moves only when P is two steps from it, and at that moment the held position is two steps from P as well, so the next window completes the slip before any refresh can load the new position. The testbench showed it with a drift of 0.01 step a cycle and a refresh every 16 cycles: a slip after about one step of drift, which would drop lock and reacquire.

## Fix

A refresh now takes the position of the window in which it starts, and holds it through its D and F windows as before. The held position then follows the drift one step at a time, and a slip needs two steps of drift between refreshes. The same testbench case runs four steps of drift over 400 cycles without a slip.
