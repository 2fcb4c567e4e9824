# REPL1: TDC thresholds late

## What failed

Each TDC tap is decided by an arbiter against the close and retimed by a flop. The thresholds came 10 to 30 ps after their ideal places at tt and about 40 ps at ss in the old replica bench, which read them from a sweep against floor(gap/τ).

## Fixes tried

The retiming clock moved from four to eight, then twelve inverters after the close line's second stage, the arbiter's feedback devices were doubled, and the replica line's stage-1 nodes were given the same loads as the close line's stage 1. None of these moved the thresholds much.

## Cause and fix

We then took each threshold straight from the tap delays of one window: replica tap j + 2 and close tap 1 meet at arbiter j when the gap equals the difference of their delays from the replica edge and from ck, and the ideal place is SEL's own tap j + 1. At tt this showed thresholds 3 ps late at tap 1 growing to 19 ps at tap 8: the TDC step was about 2.3 ps longer than SEL's. The 0.8 µm MIM trim on every TDC node was too large, and a MIM capacitor follows the capacitor corner rather than the transistors, which is why the error grew at ss.

The trim is now the gate of an nfet (W = 1.15 µm, from a sweep of 0.6, 0.9 and 1.2 µm against SEL at tt), which tracks SEL's own gate loads. The thresholds then lie within 5 ps of SEL's taps at tt (bench/fine.sp, tdc_late_*).
