# Loop deck: vbp kicked at the start and drifting through acquisition

## What failed

In loop runs at tt the picks moved 20 to 33 ps earlier between 64 and 104 ns with no change of code, and the output edges moved with them, so codes measured during acquisition no longer fitted the main path a few cycles later. A run that saved vbn and vbp showed vbp at 577 mV 0.5 ns after the start against its operating point of 445 mV, and still 14 mV high at 100 ns. vbn stayed within 2 mV.

## Cause

The deck starts from uic with every node at 0 V except the supply and BIAS. The drain of every starving pfet (node `ps` of ring_inv and ring_nor) then charges from 0 V to the supply in the first picoseconds, and its gate-drain capacitance kicks vbp. About 220 starved stages hang on vbp with some 11 pF of gate, and BIAS's diode sets a time constant of about 35 ns on that node, so the kick decays through the whole acquisition. The starving nfets' drains start at their static value of 0 V, which is why vbn was not disturbed.

## Fix

The deck now also starts every `ps` node at the supply, its static value in either state of the stage. bench/loop_ic.py writes those start values from the netlists into build/loop_ic.sp, which make builds and the deck includes, so the list follows the design. With it vbp stays within 5 mV of 445 mV from the first nanosecond (run at tt, 103 ns).

The slow time constant itself is a property of BIAS, not of the deck. It sets how long BIAS needs after power-up before the DLL is enabled, which the datasheet must state (pending row bias_startup).
