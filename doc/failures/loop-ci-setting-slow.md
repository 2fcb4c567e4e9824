# Loop: the CI setting no longer finishes at tt

## What failed

Once the kit cells were simulated on their extracted layout capacitance, the loop deck at its CI setting (100 ps largest step, bypass on) stopped finishing at tt. `make loop` (the `loop` bench through `signoff sim`, revision 3c12cbf) hit the bench's 25-minute time-out before the scripted enable at 21.5 ns had been printed. A copy of the same deck with a 150-minute limit (`make loop-variant STEP=100 BYPASS=1`) had passed the enable but not the first bank load (48 ns) after 41 CPU-minutes, and was stopped. The reference setting (20 ps, bypass off) ran the whole 103 ns in 3,761 s on the same revision.

Before the layout capacitance the same deck took 755 s at tt. Neither stopped run printed its rusage, so where the time goes is not known.

## Status

Open. The loop bench cannot give a figure at tt until its setting is changed, and a setting that agrees with the reference does not fit 30 minutes a corner (doc/loop.md, Numerical error and run time). The locked start of doc/loop.md is the transistor half of the scheme that replaces the closed loop where it takes that long.
