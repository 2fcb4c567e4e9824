# Ring bench: a short supply window voided the ss run

## What failed

On the floorplan loads the ring bench at ss stopped with "argument out of range for log", and signoff reported every ring row at ss as not measured. The deck computed the supply sensitivity from the ring periods of its two supply-step windows before it checked that both had been measured. At ss the seventh n0 rise of one window came after its close, so that period was left at -1 and the logarithm of a negative ratio was an ngspice error, which voids the run.

## Fix

bench/ring_deck.py now computes the sensitivity only inside the test that both periods are positive, as it already did for printing it. The ss run then gives every figure, and supply_sensitivity is simply not printed there. No row uses it.
