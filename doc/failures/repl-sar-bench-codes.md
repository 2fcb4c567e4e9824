# REPL2: F low in the fine bench, not in a standalone SAR

## What failed

With the replica offsets near zero, REPL2's codes set the fine bench's worst error. At a 10 ps maximum step F came out one to two codes below floor(gap/(τ/8)) at most leads, and 0 in windows whose residual was two to four mixer steps: tt leads 0 and 5 (32 and 48 ps), ff leads 0, 4, 5 and 6 (18 to 35 ps). The worst errors, 56.7 ps at tt and 46.0 ps at ss, come from windows where F is low.

## What we checked

- The former 50 ps step moved the codes with the step sequence (doc/failures/fine-bench-time-step.md). At 10 ps the F = 0 windows remain.
- repl2_sar alone, driven through fine_ckbuf and the replica's inv_1 as in REPL2, at tt and a 10 ps step. Windows 9 ns apart: the units added 40.0, 18.4 and 7.6 ps for four, two and one steps, the same on either path within 0.8 ps. Windows 5 ns apart, gap swept from −16 to 96 ps: F was floor(gap/(τ/8)) at 21 of 29 gaps, one code low at 7 and two low at one, never 0 above 16 ps. Unit 2 added 16.2 ps on the R path and 21.1 ps on the O path, against 18.4 ps with 9 ns between windows.
- The same copy with a 130 ps gap before each target window (as when REPL2 runs a window with the previous lead's D) gave the same codes as without it.

So the standalone SAR is one code low at most and never returns 0 for three steps in those runs.

## Cause

A copy of the fine bench at tt that times REPL2's units in the window of lead 5 shows a near tie, not a slow unit. The gap at the SAR input was 42.9 ps, unit 1 took off 40.6 ps, and the first detector saw the replica path 2.3 ps ahead. Its arbiter had not resolved 200 ps after r1, and s4 was still at 0.38 V when its flop sampled (a slow delay after r1), so f2 was taken as 0. The arbiter then resolved toward the replica path before unit 2's buses fell, so unit 2 added its two steps to the replica path as for f2 = 1, and units 2 and 3 then resolved the rest for that case (f1 = 0, f0 = 0). The codes the units followed were 4, the right code for 42.9 ps, and the flops returned 0. Any near tie at the first or second detector can do this, and it costs up to four codes.

## Tried, not kept

Clocking the f2 and f1 flops a slow delay after the next unit's close-path input (r1_late and r2_late) instead of after r1 and r2, so that each flop takes the decision after the next unit has used it, in scratch copies of the fine bench (10 ps step, schematic). The first sample moved about 0.4 ns later (sar_margin_ps 793 ps at tt and 698 ps at ss). At tt lead 5 then gave D = 4, F = 4 and an error of −14.3 ps, and the worst error fell from 56.7 to 36.2 ps, with leads 0 and 7 still at F = 0 (residuals 31.6 and 27.2 ps). At ss the worst error rose from 46.0 to 59.4 ps, with F = 0 at leads 0 and 6 (residuals 42.5 and 40.9 ps) and F = 4 at lead 3 (36.2 ps). At ff the worst error fell from 37.4 to 27.1 ps (leads 4 and 5 now F = 4 and 2). It helps at tt and ff and hurts at ss, so it was not kept. The ss windows have not been traced.

Mid-range codes in the units (6 against 2, 5 against 3, 4 against 3), against the short steps at the mixer's lowest codes, were tried once in the fine bench at tt: lead 0 came out F = 2 instead of 0, lead 5 stayed at F = 0 and the worst error was 58.9 ps, so they were not kept either.

## Status

Open. The units themselves are one code low at most (3.8, 1.7 and 0.7 steps of τ/8 for four, two and one at tt). A lasting fix must keep the sampled codes equal to the ones the units followed, for instance by retiming every decision after the last unit has passed, and must be checked at all three corners.
