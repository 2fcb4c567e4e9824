# Replicas: live pick held at 0.43 V by two selector heads

## What failed

REPL1 and REPL2 each had their own selector copy on the live pick. Every selector head has a cross-coupler between its input and the complement line, whose inverter drives the input node itself until the complement has switched. Two of them together outpulled a pick driver of inv_2 strength, which is the strength of the ring's pick flop output (tspc_pick), and the live pick stopped at 0.43 V (first fine bench, tt). The old replica bench drove REPL1 and REPL2 from separate pick drivers, so it never showed this.

## Fix

REPL2's selector (`sel_repl`) also gives REPL1 its tap 0 on a bus of its own, and REPL2 passes REPL1 the inverted pick that returns both combiner copies. The live pick now drives one selector, one extra bus restore gate and one inv_1, against one selector and the fired flop's D input on the held pick. The remaining load difference still shows as a skew between the two picks (pick_skew_ps in bench/fine.sp).
