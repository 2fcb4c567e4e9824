# Loop at 160 MHz: the L half never loads a set

## What failed

`make loop-frequency-160` (the loop deck at a 6.25 ns reference period, 50% duty, tt_025C_1v80, 20 ps largest step, bypass off, revision eeadbac, schematic with the kit cells on their layout capacitance and the floorplan loads) ran 129 ns in 6,297 s and 5.44 GB. The enabling write came at 26.7 ns. The H half loaded position 33 (periods 5, phase 3) with D = 0 and F = 1 at 62.5 ns, and its picks fired in every window after that. The L half never printed a bank, its held and live picks never fired, and neither short nor overflow was raised, so CTRL kept bypass and lock stayed low to the end. ckdll followed the reference through bypass (phase_error_ps 308.4, the bypass path's delay), and power was 10.85 mW.

Both rings' gates toggled in every half period (windows of 3.11 to 3.14 ns), and both strobes ran.

## Cause

The L half's taps read 111 in every window. A second run of the same deck on 05eab5f, with the count latches, bypass on and the locked start's tolerances (abstol 1e-10, vntol 1e-5, 1,870 s), saved the L half's outputs to the logic. It gave the same bank trace and the same figures as the first (phase_error_ps 308.4, 10.80 mW), and at every posclk_l from 33.9 ns to the end the taps read 111, the count 6 and the parity 1. A three-stage ring never holds 111, so the capture took a node still in transition at the close, and the core logic, which knows only the six ring states, found no phase and made no position. The reference period is fixed, so every window ends at the same phase of the ring and the same bubble comes back in each. The count latches therefore did not cause this and do not fix it.

## Status

Fixed in the ring half: n1 and n2 now reach their capture flops through an inv_1 into a dfxbp_1, and n0 keeps its dfxtp_1 (failure note "Ring half: taps read 111 or 000 near the close"). The ring bench and `make ring-taps`, with windows stepped in 15 ps across a whole ring period, read no 000 or 111 at any corner. The same deck at 160 MHz on the new capture (bypass on, the looser tolerances, 20 ps largest step, 1,573 s) loaded both halves (L position 31, D = 0, F = 0 at 59.6 ns; H position 32, D = 0, F = 1 at 62.6 ns) and locked in 8 cycles with its rising edges 8.7 to 10.6 ps late and its falling edges 1.6 to 4.8 ps late (phase_error 9.3 ps, 11.92 mW), figures that carry the 20 ps step's error of a few picoseconds.
