# REPL1: close line hung directly on ck

## What failed

The first TDC fed the close into its own copy of the line head (split, stage and cross-couplers, eight in parallel) straight from the ck net. The cross-couplers hold the line head in its old state until the input overpowers them. Eight of them in parallel were stronger than the pull-up of REFBUF's output inverter, so ck stopped at 0.64 V at tt and the reference itself was lost.

## Fix

The close now enters through eight kit inverters in parallel, and the replica edge through one inverter of the same kind with seven dummy inverters on its input, so both REFBUF outputs carry the same load and both lines start from the same edge. Note that ngspice does not scale a kit cell by an instance multiplier (m = 8 on sky130_fd_sc_hd__inv_2 gave one inverter), so the eight inverters are separate instances. The project's own xschem cells scale as expected.
