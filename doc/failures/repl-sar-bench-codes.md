# REPL2: F low in the fine bench, not in a standalone SAR

## What failed

With the replica offsets near zero, REPL2's codes set the fine bench's worst error. At a 10 ps maximum step F came out one to two codes below floor(residual/(τ/8)) at most leads, and 0 in four windows whose residual was three to four mixer steps: tt lead 5 (48 ps), ff leads 0, 4 and 5 (25 to 35 ps). The worst errors, 56.7 ps at tt and 46.0 ps at ss, come from these windows.

## What we checked

- The former 50 ps step moved the codes with the step sequence (doc/failures/fine-bench-time-step.md). At 10 ps the F = 0 windows remain.
- repl2_sar alone, driven through fine_ckbuf and the replica's inv_1 as in REPL2, at tt and a 10 ps step. Windows 9 ns apart: the units added 40.0, 18.4 and 7.6 ps for four, two and one steps, the same on either path within 0.8 ps. Windows 5 ns apart, gap swept from −16 to 96 ps: F was floor(gap/(τ/8)) at 21 of 29 gaps, one code low at 7 and two low at one, never 0 above 16 ps. Unit 2 added 16.2 ps on the R path and 21.1 ps on the O path, against 18.4 ps with 9 ns between windows.
- The same copy with a 130 ps gap before each target window (as when REPL2 runs a window with the previous lead's D) gave the same codes as without it.

So the standalone SAR is one code low at most and never returns 0 for three steps. In the bench it does, and the difference has not been traced. What the bench adds is REPL2's own path and selector (with its D loaded 0.7 ns before the pick), REPL1 and its TDC on the same close, and the main path, all on the same BIAS outputs, whose lines switch while the units run.

## Status

Open. The one-code bias is partly the units' short steps at the mixer's lowest codes (3.8, 1.7 and 0.7 steps of τ/8 for four, two and one at tt). Running each unit at mid-range codes (6 against 2, 5 against 3, 4 against 3) would keep the same differences on even steps, and was not tried. The next step for the F = 0 windows is to save REPL2's unit nodes in one such window of the fine bench.
