# REPL2: unit chain too slow to restore, then a fast clear overtook the close

## What failed

Each tunable delay unit ends in MIX's own cells, whose output is restored only by MIX's weak stack once both buses are high again. That takes about 1 ns a unit at tt. With three units in series (and the slow delays that let each detector settle) the close path had not returned before the next close at 200 MHz, so the retiming clock never fell and f kept its old value (first fine bench, tt).

A single nfet on each output, gated by its own front's inverted input, cleared the chain in time but made the replica's falling edge run through the units much faster than the close's rising edge. The replica's fall then reached the last detector 158 ps after the close's rise and handed it the grant before the flop took it.

## Fix

The clear is a stack of two nfets gated by both fronts' inverted inputs, so a unit output is only cleared once both of its inputs have fallen, which is after the close has fallen. Until then the replica side falls at MIX's own slow pace. Each decision is also retimed a slow delay after its own close-path edge instead of after the last one, so the first detector is read well before the replica's fall reaches it (sar_margin_ps in bench/fine.sp).
