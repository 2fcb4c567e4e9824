# REPL1: close line hung directly on ck

## What failed

The first TDC fed the close into its own copy of the line head (split, stage and cross-couplers, eight in parallel) straight from the ck net. The cross-couplers hold the line head in its old state until the input overpowers them. Eight of them in parallel were stronger than the pull-up of REFBUF's output inverter, so ck stopped at 0.64 V at tt and the reference itself was lost.

## Fix

The close now enters through eight kit inverters in parallel, and the replica edge through one inverter of the same kind with seven dummy inverters on its input, so both REFBUF outputs carry the same load and both lines start from the same edge. The eight close drivers and the seven dummies are now one instance each with m (tdc_inv2, the kit's inv_2 netlist with m written on each device). ngspice applies an instance m inside a subcircuit only to a device type that carries m on some instance line of the deck: in a scratch deck an m = 8 on a kit inv_2 multiplied its nfets (the xschem cells carry m on their nfet lines) but left its hvt pfets single, and in a deck with no m anywhere it gave one inverter. A kit cell is therefore never given an m directly.
