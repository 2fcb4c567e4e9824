# BIAS: start from rest far slower than its time constant

## What failed

The start-up estimate for BIAS was its small-signal time constant on vbp, about 35 ns. Started from rest with the supply ramped in 10 ns and every starved stage of the core on it (bias_start bench), vbp comes within 1% of its final value only 264 ns after the ramp starts at tt, 364 ns at ss and 185 ns at ff, and a ring's step 217, 341 and 129 ns.

## Cause

vbp is decoupled to the supply, and the starving pfets' gates see their sources at the supply, so vbp rides up with the ramp to about 1.73 V. BIAS then pulls it down through one diode-connected pfet against about 13.5 pF, a large-signal slew from near the rail to 0.45 V, before the 40 ns tail starts. vbn waits for the beta multiplier's core, which takes about 100 ns at tt.

## Fix

CTRL now ignores writes for 48 clk_half edges after its reset synchronizer, so the first accepted write comes at least 500 ns after the release at 200 MHz, against 363.6 ns at ss (doc/ctrl.md, Start-up timing). No transistor run yet starts BIAS from rest with CTRL and the rings together. A start-up path in BIAS that pulls vbp down while vbc is low would shorten the wait, and is not built.
