# MIX: restore stack against the lone A cell

## What failed

The MIX output is restored by two nfets in series, gated by both inputs. The nfet on `a` stays on until `a` falls to its threshold, while the A cells' pfets turn on early in the same fall. At F = 7 only the A dummy pulls up during that time, and the restore takes most of its charge, so the step from F = 7 to the next tap at F = 0 shrinks. With the stack at L = 1 µm the step was 2 ps against a mean of 10 ps at tt, and the output took 1.3 ns to restore at ss, too slow for a 45% reference at 200 MHz with D = 7.

## Fix

The stack is drawn at L = 0.5 µm, which restores the output in about 0.7 ns after the bus at ss and leaves the last step at about zero. The other seven steps are then close to τ/7, so the largest quantization error is τ/14 rather than τ/16. A restore that turns off earlier in the fall of `a` would recover the eighth step.
