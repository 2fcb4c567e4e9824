# MIX: restore stack too slow at L = 1 µm

## What failed

The MIX output is restored by two nfets in series, gated by both inputs. With the stack at L = 1 µm the output took 1.3 ns to restore at ss, too slow for a 45% reference at 200 MHz with D = 7. The stack had been drawn that long because the short last MIX step (2 ps against a mean of 10 ps at tt) was put down to the stack taking the charge of the lone A cell at F = 7.

## Fix

The stack is drawn at L = 0.5 µm, which restores the output in about 0.7 ns after the bus at ss. The short last step has a different cause, a late `tap_b` from SEL (see "MIX: short last step from a late tap_b"). With both buses driven alike the last step is slightly longer than the mean at every corner, so the stack does not compress it.
