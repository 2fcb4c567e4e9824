# Loop deck: the core ran unpowered

## What failed

The first loop run at tt spent 30 CPU-minutes on 20 ns and showed every core net, ck and clk_half included, within a few millivolts of 0 V, while the reference toggled at the pin. The node list held a node named `{vdd}` that the core's devices were tied to.

## Cause

signoff defines `vdd` as a parameter, and the deck's supply node is also named `vdd`. In an instance line of about 90 nodes or more, ngspice (in the hs compatibility mode that signoff runs) takes a node token that matches a parameter name as that parameter, so the estrel_core instance (117 nodes) passed `{vdd}` in place of the supply. A short scratch deck shows the same at 100 nodes and not at 80.

## Fix

The deck feeds the core through a 0 V source onto `vdd_core`, a name that no parameter has. Shorter instance lines, such as every block's own, are not affected.

## Second time

The same fault came back when the DLL's own top-level netlist (spice/estrel.sp) took the core inside it: the core instance line there named the supply `vdd` again, and a 105 ns run at tt showed no supply current and a clk_half that never toggled. Inside that netlist the supply is now named `vpwr`.
