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

## Fix

Units 2 and 3 now follow the held decision instead of the detector: each takes its mixer enables from its flop's output (f2 or f1) and that output's complement from a kit inv_1. The flop samples a slow delay (6 µm) after its close-path edge, as before, and the waits ahead of units 2 and 3 grew from 5 to 5.25 µm so that the held decision has settled before the next unit's buses fall (with a residual of seven steps or more, or after a slow sample, it settles a little late, which costs the unit about 1 ps; doc/repl.md). Whatever a near tie does after the sample no longer reaches a unit, so the stored code is by construction the code the units followed. A near tie now costs at most about a code whichever way the flop falls: if it takes 0 with a residual of four steps, units 2 and 3 resolve up to three more and F is 3; if it takes 1, they resolve the rest from 4.

Checks (schematic, 10 ps maximum step):

- A standalone copy of repl2_sar as built (written by tests/cases/sar_ties.py and driven as in the earlier SAR decks) at tt with the gap swept in 0.1 ps steps across each detector's switching point that steers a unit: 42.3 to 44.4 ps (first detector; f2 goes from 0 to 1 between 43.25 and 43.36 ps), 25.4 to 27.4 ps (second detector with f2 = 0; f1 switches between 26.3 and 26.5 ps) and 64.3 to 66.4 ps (second detector with f2 = 1; f1 switches between 65.2 and 65.3 ps). In all 67 windows the stored f2 and f1 matched the side each unit added its steps to, and F stepped by one code at each switching point (3 to 4, 1 to 2, 5 to 6). In the window where f2 first came out 1 the flop was slow (its input was still moving when it sampled), and its output settled 46 ps after unit 2's replica bus had fallen to 80% of the supply. Unit 2 still added 20.6 ps to the replica path against 21.2 ps in the windows beside it.
- The previous revision's repl2_sar in the same deck and windows stored a code other than the one its units followed in 36 of the 67 windows: F = 0 for gaps of 42.4 to 43.9 ps where unit 2 had followed f2 = 1, which is the bench's fault reproduced without the bench, and F = 0 and F = 4 at the second detector's two switching points where unit 3 had followed f1 = 1.
- The same check at ss (53 windows, 10 ns apart) and ff (39 windows): every window agreed. At ss it crossed the first detector's switching point (skew 4.3 to 4.5 ps) and the second's with f2 = 0 (2.9 to 3.0 ps). At ff it crossed none, because the detectors there still read 0 at skews of 4.6 and 4.0 ps.
- The fine bench (bench/fine.sp as `signoff sim ... fine --corner X` runs it, from a scratch configuration with signoff/estrel.toml's cells less three kit cells that the bench does not use): worst error 25.9 ps at tt (56.7 before), 46.2 ps at ss (46.0 before) and 20.2 ps at ff (37.4 before). Lead 5 at tt now gives F = 4 with a residual of 7.1 ps and lead 0 gives F = 2 (10.6 ps). F is at most one code below floor(gap/(τ/8)) at every lead at tt and ss, and two below at three leads at ff (leads 0, 2 and 6), where it had been up to four below. The replica offsets moved by 0.3 ps or less (replica_offset_ps 2.0, 7.6 and 0.9 ps).
- Latency: REPL2's last sample (sar_done_ps) moved from 2831, 4658 and 2202 ps after the close to 2878, 4725 and 2236 ps at tt, ss and ff, and f0 settles one flop delay later (3.06 to 3.12 ns at tt in the standalone copy, about 5.0 to 5.1 ns at ss and 2.4 ns at ff).

## Status

The near-tie fault is gone from the fine bench at tt and ff. At ss every code came out as before, so no window there seems to have fallen near a switching point, and fine_sweep is still missed at ss with 46.2 ps. What remains is REPL2 returning F about one code below floor(gap/(τ/8)) at most leads at every corner (two at three leads at ff), which is a bias of the thresholds, not a disagreement between the flops and the units: the unit steps are short at the mixer's lowest codes (unit 2 adds 16 ps on the close path and 21 ps on the replica path at tt for two steps of 10.6 ps), the first detector sees the replica path as late by about 1.8 ps at tt, and an arbiter that has not resolved when its flop samples reads 0 (at tt the first detector's output switches for a skew of 3.0 to 3.1 ps at its inputs).

## Threshold offset, tried and not kept

REPL2's codes stayed about one step low after the held decisions. Running unit 1's close-path mixer copy at code 2 instead of 0 moves every threshold down by a mixer step, which tracks τ. In the fine bench it cut the worst error to 19.4 ps at tt and 19.8 ps at ff (against 25.9 and 20.2 ps), with the stored codes still equal to the units' decisions in standalone near-tie sweeps at all three corners. In the whole-DLL loop (schematic, logic as RTL, 103 ns, one run a corner) it did worse. phase_error rose from 10.0 to 20.5 ps at tt, and at ss the rising edges after lock sat 28 to 73 ps late, so phase_error read 53.3 ps against 40. At ff the run lost the rising edge at 101 ns and gave no phase error. The offset suits the fine bench's L half at 100 MHz at ss, but it over-corrects in the loop at 200 MHz, so it was taken out again, and the loop runs in doc/loop.md are from the revision without it. The fine bench at ss with the offset was not finished.
