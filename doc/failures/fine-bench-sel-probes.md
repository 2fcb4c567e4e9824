# Fine bench: SEL taps unmeasured once kit cells were extracted

## What failed

With every kit cell simulated on its extracted layout, the fine bench at tt and ss (design runs of `signoff sim` on revision 3c12cbf) printed no τ and no TDC thresholds, and the sweep stopped on `alterparam lead0=` with an empty value. Every probe of the main selector's line nodes, such as `v(xsel.xsel.a2)`, reached ngspice as `v(xsel.xsel_a2)`, which does not exist.

signoff renames the inner nodes of an extracted cell's instance (`x1.xa.n` becomes `x1.xa_n`), and it finds those instances by name across the whole deck. DRV holds a kit flop named `xsel`, so every path that starts with `xsel.` was renamed, including the bench's own selector instance `xsel`. The replica probes (`xr1.xtdc.b2`, `xr2.xsar.o1`) kept their names because no kit cell instance is named `xr1` or `xr2`.

Both runs were stopped after 11 minutes. Their calibration figures other than τ were kept as a check only.

## Fix

The bench's selector instance is now `xselector`, so no kit cell instance shares the first name of its probe paths. A new probe into the bench must start from an instance name that no kit cell instance in the included blocks uses.
