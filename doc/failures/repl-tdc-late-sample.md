# REPL1: TDC thresholds late

## What failed

Each TDC tap is decided by an arbiter against the close and retimed by a flop. With the retiming clock four kit inverters after the close line's second stage, every threshold came 10 to 30 ps after its ideal place at tt (bench/repl.sp). The arbiter takes about 150 ps to grant and about 25 ps more for each factor of e by which its two edges come closer, so close calls were still unresolved at the flop and read as not passed.

## Fix tried

The retiming clock moved to eight, then twelve inverters after the stage, the arbiter's feedback devices were doubled, and the replica line's stage-1 nodes were given the same loads as the close line's stage 1. The thresholds are still late, by about 27 ps at tt and about 40 ps at ss, so the retiming was not the whole cause. The next suspects are the different loads on `ck` and on the replica's REFBUF output, which the two input inverters turn into a skew, and the grant filter's unequal output loads. Until this is found, D is one low over that part of each step and REPL2 has to absorb it, which it can only do up to seven mixer steps.
