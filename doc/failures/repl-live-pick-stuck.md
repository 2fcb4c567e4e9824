# Replicas: live pick held at 0.43 V by two selector heads

## What failed

REPL1 and REPL2 each had their own selector copy on the live pick. Every selector head has a cross-coupler between its input and the complement line, whose inverter drives the input node itself until the complement has switched. Two of them together outpulled a pick driver of inv_2 strength, which is the strength of the ring's pick flop output (tspc_pick), and the live pick stopped at 0.43 V (first fine bench, tt). The old replica bench drove REPL1 and REPL2 from separate pick drivers, so it never showed this.

## Fix

REPL2's selector (`sel_repl`) also gives REPL1 its tap 0 on a bus of its own, so the live pick drives one selector. The combiner copies were still returned by an inverter on the live pick, which with the extra bus restore left the live pick 18 ps behind the held pick at tt. That skew reaches the output in full, so the copies are now returned by `ret`, which REPL2 makes a slow delay after the close, and the skew fell to 3 ps (bench/fine.sp, pick_skew_ps).
