# REPL2: the SAR bits' wire to the logic slows their own steering

## What failed

With 22 fF on each of REPL2's SAR bits (f0 to f2, the 170 µm wire to the core logic from the floorplan), the fine bench in CI on e7cecea read F = 0 at every lead at tt and ff, and its worst static error rose from 20.3 to 43.9 ps at tt and from 7.8 to 22.5 ps at ff (49.7 ps at ss, against 49.5). Schematic, kit cells on their layout capacitance, leads 5 to 7.

## Cause

f2 and f1 are the Q outputs of dfxtp_1 flops that also steer the next tunable delay unit (four mixer enables each, and their complements through an inv_1). The wire to the logic hangs on the same nets, so each decision reaches the next unit later, and that unit's trial is judged before it has moved. The TDC word's flops carry the same wire, which delays the word that REPL1's timing already finds late (tdc_word_timing).

## Fix

Not made yet. The wire must hang behind a buffer of its own, so that the SAR's internal steering keeps the load that it was sized for, and the TDC word's timing must be checked again with the buffer's delay. The load stays in the netlists, because it is real.
