# CTRL: overflow lost behind a flushed synchronizer

## What failed

The overflow latches can set at any time inside a long window, so CTRL reads them through two flops. The first version flushed both flops whenever clear was out, so that one overflow would not be counted on two edges. With a 10 MHz reference the windows also give slips, and each slip raised clear. The flush then removed every overflow sample before it reached the second flop, and only one half ever showed range_lo in STATUS. The logic bench caught it in the slow-reference case ("range flags not raised in both halves").

## Fix

The flush was removed. A sample taken before the latch was cleared is a real observation, so it is reported. One overflow can now restart acquisition on two edges in a row, which costs nothing while the reference is out of range.
