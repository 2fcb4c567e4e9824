# Fine bench: time step too coarse for the path delays

## What failed

The fine bench ran its transients with a 50 ps maximum step under trap's default truncation control. Scratch copies of its calibration window at tt (the same deck, stopped after the calibration) showed that this left the delays wrong by up to 22 ps and the replica offsets by about 6 ps (revision before the leaner replicas, schematic):

| Figure (ps) | 50 ps step | 20 ps step | 10 ps step | 5 ps step |
|---|---|---|---|---|
| fine_min_ps | 407.8 | 388.9 | 386.8 | 386.2 |
| refbuf_offset_ps | 28.0 | 23.4 | 22.7 | 22.3 |
| path_offset_ps | -3.6 | -4.1 | -4.4 | -4.3 |
| replica_offset_ps | 24.5 | 19.3 | 18.3 | 18.0 |

The error was not even stable. An isolated RC driven by its own pulse source, with no connection to the circuit, moved fine_min by 17 ps and the REFBUF offset by 1.7 ps at the 50 ps step, because its breakpoints changed the step sequence. At the 5 ps step the same source moved every calibration figure by less than 0.1 ps. Comparisons of a few ps between two revisions were therefore partly numerical, and so were REPL2's decisions. A standalone REPL2 sweep at tt read F two or three codes low in some windows at the 50 ps step. At 10 ps its three units added 40.0, 18.4 and 7.6 ps for four, two and one mixer steps, whichever path took them (within 0.8 ps), and the decisions followed.

## Fix

The fine bench now runs with a 10 ps maximum step, which agrees with the 5 ps step within 0.6 ps on every calibration figure. A run takes about three times as long.
