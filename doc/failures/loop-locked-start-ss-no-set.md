# Loop: no locked start at ss

## What failed

The locked start holds the sets that the reference run at the same corner ended with. The reference at ss (`make loop-reference CORNER=ss` on eeadbac, schematic with the floorplan loads, 20 ps, bypass off) loaded a valid L set at 64.2 ns (position 17, D = 0, F = 0), but the H half's bank never became valid. The run ended without lock in 16 cycles (lock_cycles 17, phase_error_ps 387.5), so there is no H set to hold and no locked start at ss. CTRL's status read 0x0088 at 62 ns, with range_hi_h set: the H half flagged its window short.

## Cause

Open. The ring bench at ss on the floorplan loads gives 15 positions at 200 MHz and 45% duty, one fewer than k + 2 = 16, 7 pick errors and a strobe margin of -589 ps (ring_k_rules in signoff/pending), which fits the H half's short flag. The loop run itself was not examined further.

## Status

Open. bench/loop_locked_sets.toml holds tt and ff only, so `make loop-locked-deck` stops at ss and the locked-start bench is not in signoff/estrel.toml.
