# Fine path: first version too slow for the reach rule

## What failed

The first fine path used full tristate inverters for the SEL bus and the MIX cells, a pass gate to start line a, an inverter and pfet stack to set the combiner, and an AOI22 with an inverter as the output multiplexer. bench/fine_path.sp measured 549 ps from the SEL input to the falling `ckdll` edge at tt and 810 ps to the rising edge at ss, with t_in of 133 and 184 ps. That is about 0.7 ns of d + t_in at tt before the pick is added, against a target of 0.65 ns. The MIX also compressed its last step to about 2 ps, because the B cells' nfets, still on before the b edge, fought the lone A cell at F = 7.

## Fix

Each stage now drives only its timed edge and is restored by a weak separate device: nfet-only bus pull-downs with a pick-gated pfet restore, pull-up-only MIX cells with a restore stack on both inputs, a single pfet set and an nfet-stack clear in the combiner, and a NAND-NAND multiplexer that puts no pfet stack on either edge. Line a starts at the SEL input itself, and the reference buffer is a custom standard-Vt pair. fine_min fell to 379 ps at tt and 546 ps at ss, and t_in to 116 and 144 ps.
