# Loop at 160 MHz: the L half never loads a set

## What failed

`make loop-frequency-160` (the loop deck at a 6.25 ns reference period, 50% duty, tt_025C_1v80, 20 ps largest step, bypass off, revision eeadbac, schematic with the kit cells on their layout capacitance and the floorplan loads) ran 129 ns in 6,297 s and 5.44 GB. The enabling write came at 26.7 ns. The H half loaded position 33 (periods 5, phase 3) with D = 0 and F = 1 at 62.5 ns, and its picks fired in every window after that. The L half never printed a bank, its held and live picks never fired, and neither short nor overflow was raised, so CTRL kept bypass and lock stayed low to the end. ckdll followed the reference through bypass (phase_error_ps 308.4, the bypass path's delay), and power was 10.85 mW.

Both rings' gates toggled in every half period (windows of 3.11 to 3.14 ns), and both strobes ran.

## Cause

Not traced. The run saves neither the L half's count and taps nor the logic's window trace, which the deck prints only in a locked start. A window of 3.11 ns at tt ends about 5.4 ring periods after it opens, so a count caught during a carry, which read 12 for 8 in the held-out run at a lower frequency, is one candidate: the live target would then lie past the window's end and the pick would never fire. The run was made on the revision before the count latches, which close after the carry has settled (doc/failures/ring-count-carry-capture.md, fourth attempt).

## Status

Open. The next run of the 160 MHz copy, on the count latches, must save the L half's count, taps and pick nets and print the logic's window trace. 110 and 130 MHz have not been run.
