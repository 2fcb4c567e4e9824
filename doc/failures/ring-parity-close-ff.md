# Ring half: parity misread at ff after the count register moved earlier

## What failed

With the count register and the parity flop both loading 6 buffers after the close (the fix in "Ring half: count register settled after posclk at ss"), probe runs of the ring bench at ff_125C_1v89 read a wrong parity in windows of the stepped series: two windows in one run, one in another. Each read B one higher than the n0 falls before the close, which put the position 6 too high or too low (raw_position_drops 2 and 1). The run with both registers at 8 buffers read every window right.

## Cause

In the failing windows an n0 fall came within about 50 ps of the close. fb = NOR(n0, gate) is formed from tc0b and gateb, so the gate blocks it only one inverter after the pin, while the n0 fall reaches fb through the ring's NOR and an inverter. The two paths are close at ff, and fb then carries a clipped pulse that leaves counter B's TSPC nodes part way. B settled later than the 6-buffer clock in those windows.

We tried taking fb as a nor2_2 of t0 and the gate pin, so that the gate blocks at the pin. The NOR's slow rise then narrowed the first fb pulse of a window to about 74 ps at ff, and B missed the first n0 fall (one position drop), so it was taken back.

## Fix

The parity flop now has its own pulse, 8 buffers after the close as before, and the five count bits keep the 6-buffer pulse. The clipped fb pulse itself remains: a clean fix needs the gate to block fb at the pin without slowing its rising edge.

## In the loop at ff

The whole-DLL run at ff (schematic, logic as RTL, this revision) lost one window to it. In the L half's first window after `run` the parity output fell 40 ps after posclk_l, so the core logic took the stale parity, counted one ring period short and placed the live target there. The next window gave the right position, the target was replaced, and lock rose 8.1 cycles after enable instead of 7.1. A reduced copy of the ring deck with stepped windows read a period off in 12 of 42 windows at ff, from a runt fb pulse at the window's opening and from B being blocked before the last n0 falls that the taps show. A started flop on B, a block one buffer later and a parity register clocked from buffer 5 read every window in sequence in that deck, but they have run in the ring bench at ss and ff only, with the strobe margin at ss down from 60 to 40 ps, and are not in this revision.
