# Loop deck: BIAS off after a preset start

## What failed

The first KLU run of the loop from `uic` ran 105 ns at tt with the supply ramped from 0 V in 0.5 ns and BIAS's nodes given their operating point by `.ic`. run rose and the windows opened and closed, but no pick ever fired, the strobe lines stayed high and valid never rose.

## Cause

With `uic` every node without an `.ic` starts at 0 V, the core supply included. vbp is decoupled to the supply by 0.2 pF, so the supply step carried vbp to 2.19 V, above the rail, and the pfet gate of the beta multiplier with it. BIAS switched off, and every starved stage (ring, SEL, strobe line) stopped. The start-up circuit did not restart it, because vbc still held its preset.

## Fix

The core supply node starts charged too (`.ic` on vdd_core; KLU refuses an `.ic` on the source's own node, which has no matrix diagonal), and the supply source is a constant. A 4 ns check run then held vbn, vbc and x at their operating points, while vbp moved from 0.443 to 0.570 V in those 4 ns, which was not traced further.
