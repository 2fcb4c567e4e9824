# Loop: the locked start too slow at tt

## What failed

The locked start (`make loop-locked`, the transistor half of the specification's two runs) took 2,975 s at tt on 3c12cbf at the reference setting (20 ps largest step, bypass off), against the 30 minutes a bench may take. Started on the first clk_half edge instead of the second and stopped ten reference cycles later, it still took 1,763 s at tt on cc834dc (schematic with the floorplan loads).

## Cause

The time points are set by the 20 ps largest step, so the run time follows the Newton iterations a point. At tt these averaged 8.9, with 35 around the reset release and 12 to 19 in the first cycles of lock, against 5.2 and 5.5 in the closed-loop references at ss and ff. The slow convergence fades over tens of nanoseconds as high-impedance nodes that start at 0 V from `uic` leak toward their levels, and off devices whose sub-nanoampere currents still move between iterations keep the 1 pA current tolerance from being met. This ngspice build does not cut the step when a point needs more than itl4 iterations (a seven-stage ring deck gave the same iterations and no rejected point with itl4 from 2 to 50), so such a point iterates until it converges.

## Fix

The locked start runs with the current and voltage tolerances at 0.1 nA and 10 uV (`.options abstol=1e-10 vntol=1e-5`), reltol and the 20 ps step unchanged and bypass off. At tt it takes 5.0 iterations a point and 1,094 s, and its output edges lie within 0.29 ps of the reference setting's on the same locked start. Bypass on as well brings it to 864 s, but moves the edges by up to 1.54 ps, and bypass alone leaves the iterations as they were (1,458 s, 1.11 ps). The runs are in doc/loop.md, Run time of the locked start.

## Status

Fixed for the locked start at tt and ff (1,094 s at tt and 1,063 s at ff). At ss there is no locked start, because the reference run at ss ended without a valid H set. The closed loop at the reference setting has not been rerun with the looser tolerances.
