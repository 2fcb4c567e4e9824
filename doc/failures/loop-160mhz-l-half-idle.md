# Loop at 160 MHz: the L half never loads a set

## What failed

`make loop-frequency-160` (the loop deck at a 6.25 ns reference period, 50% duty, tt_025C_1v80, 20 ps largest step, bypass off, revision eeadbac, schematic with the kit cells on their layout capacitance and the floorplan loads) ran 129 ns in 6,297 s and 5.44 GB. The enabling write came at 26.7 ns. The H half loaded position 33 (periods 5, phase 3) with D = 0 and F = 1 at 62.5 ns, and its picks fired in every window after that. The L half never printed a bank, its held and live picks never fired, and neither short nor overflow was raised, so CTRL kept bypass and lock stayed low to the end. ckdll followed the reference through bypass (phase_error_ps 308.4, the bypass path's delay), and power was 10.85 mW.

Both rings' gates toggled in every half period (windows of 3.11 to 3.14 ns), and both strobes ran.

## Cause

The L half's taps read 111 in every window. A second run of the same deck on 05eab5f, with the count latches, bypass on and the locked start's tolerances (abstol 1e-10, vntol 1e-5, 1,870 s), saved the L half's outputs to the logic. It gave the same bank trace and the same figures as the first (phase_error_ps 308.4, 10.80 mW), and at every posclk_l from 33.9 ns to the end the taps read 111, the count 6 and the parity 1. A three-stage ring never holds 111, so the capture took a node still in transition at the close, and the core logic, which knows only the six ring states, found no phase and made no position. The reference period is fixed, so every window ends at the same phase of the ring and the same bubble comes back in each. The count latches therefore did not cause this and do not fix it.

## Status

Open. The fix must make the tap capture give a valid ring state for every window length, either in ring_half (capture flops that settle before the close or sample the nodes at one instant) or in the core logic (a bubble of 111 or 000 mapped to the neighbouring state, checked against the count). The ring bench's stepped windows do not read the taps for validity, so they did not catch it. 110 and 130 MHz have not been run.
