# MIX: short last step from a late tap_b

## What failed

The MIX sweep in bench/fine_path.sp had a last step (F = 7 to the next tap at F = 0) of about 0.3 ps at tt against a mean of 10.3 ps, so code 7 lay 10.0 ps off the straight line to the next tap. We had put this down to the restore stack taking the charge of the lone A cell, and drew the stack shorter for it. That was wrong.

The cause is in SEL. The tristate that pulls down `tap_a` for tap D and the one that pulls down `tap_b` for tap D + 1 share one decoder output, a nor3_1 whose pull-up is three pfets in series. When `tap_a` falls, the gate-drain capacitance of its enable nfet pulls that shared enable down to 1.45 V at tt, and it recovers only slowly. The `tap_b` driver then switches with less gate drive, so `tap_b` falls about 9 ps later than the same tap node brings `tap_a` down one code on. The mixer spans a to b, which is one tap spacing plus those 9 ps, while the next code pair starts one tap spacing on. Nearly all of the compression lands on the last step.

The numbers come from a scratch copy of the mixer sweep (one half, D = 3 at F = 0 to 7 and D = 4 at F = 0, delays to the MIX output and to the combiner output) at tt. From the line node `a4` to the bus crossing, `tap_a` at D = 4 took 67.8 ps and `tap_b` at D = 3 took 76.9 ps. Moving the reset stack's inputs, or replacing the mixer by equal fixed loads on both buses, left the skew unchanged.

## Fix

Each `tap_b` tristate gets its own decoder output (a second set of eight nor3_1 gates in SEL), so the fall of `tap_a` no longer touches the enable of the `tap_b` driver. With that change in a scratch copy of SEL and the mixer unchanged, `tap_b` fell 82.8 ps after `tap_a` against a tap step of 83.9 ps, and the mixer error at the combiner output dropped to 1.6 ps (tt), 1.7 ps (ss_n40C_1v71) and 1.9 ps (ff_125C_1v89). In the fine_path bench with the same copy of SEL the error at the MIX output is 2.3 ps (tt), 4.4 ps (ss) and 1.8 ps (ff), against 11.1, 13.9 and 7.7 ps with spice/sel.sp, which does not carry the change yet.
