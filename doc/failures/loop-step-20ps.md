# Loop: the 20 ps reference was not converged

## What failed

The closed-loop reference and the loop_locked bench ran at a 20 ps largest step, about 30 time points a ring period at tt and 22 at ff, below the 50 that an edge measurement needs. The locked start was rerun at 10 and 5 ps on the same sets and netlist (make loop-locked with STEP, schematic, kit cells on their layout capacitance, floorplan loads). At tt every output edge came 6 to 7 ps earlier at 10 ps than at 20 ps, and at ff 13 to 14 ps earlier, so the 20 ps figures carried errors of that size, all of them late. phase_error_ps read 37.0 at tt and 184.9 at ff at 20 ps, against 31.5 and 171.4 at 10 ps.

## Cause

The ring, the picks and the fine path are chains of slewing stages, and the trapezoidal rule's error on each edge grows with the square of the step. The tt differences fit that: 6.5 ps between 20 and 10 ps and 1.5 ps between 10 and 5 ps on the same codes. A step of 20 ps passed the earlier check, which compared settings at the same step (tolerances, bypass) and never a smaller step.

## Fix

The loop_locked bench now runs at the step whose edges agree within 2 ps with a 5 ps run on the same codes at each corner (doc/loop.md, Time step of the locked start). Every closed-loop and frequency run at 20 ps stays in doc/loop.md with its step named, and its edge figures are read as 6 to 14 ps late.

## Still open

At 5 ps the H half's refresh at tt took F = 5 where the 10 and 20 ps runs kept 4, so the falling edges after it moved by one code (about 8 ps). REPL2's decision there lies near a tie, and any step can tip it.
