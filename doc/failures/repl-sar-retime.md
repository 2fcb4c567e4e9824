# REPL2: last decision retimed before its arbiter resolved

## What failed

The three REPL2 decisions were retimed by flops clocked eight kit inverters after the close path's last unit, about 0.2 ns after `r3` at tt. The first two arbiters had resolved long before, but the third compares edges that are at most one mixer step apart and needs about 150 ps plus its metastable time. f0 read 0 in every window at tt (bench/repl.sp: F took only the values 2, 4 and 6), so F never reached odd codes and the residual grew to a whole mixer step.

## Fix

The retiming clock now comes fourteen inverters after `r3`. The replica path's edge falls only after the pick has dropped and crossed the whole replica and all three units, so the later sample still meets the grants before they can change.
