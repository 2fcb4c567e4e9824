# Core logic: decisions taken between the capture and posclk

## What failed

The first half_logic took its decisions straight from the ring's captured outputs and registered them at the `posclk` of the same window. Static timing of the synthesized netlist put the longest of these paths (position, flat 6·A + c arithmetic, the distance compare and the state update) at 5.4 ns at tt_025C_1v80 and 12.8 ns at ss_n40C_1v60. The ring's outputs are valid only a few hundred picoseconds before `posclk`, so that logic could not settle at any corner, and not even within a whole 200 MHz cycle at the slow corner.

## Fix

Every input is now caught at `posclk` and judged during the following cycle, with the result registered at the next `posclk`. Positions are kept as (period count, phase), so the distance rule is a set of equality compares instead of an 8-bit subtraction, and ABC runs with buffering and sizing. Only the live target at an acquisition and `d_repl` in a D window stay combinational from the capture flops, because each must reach the next window. The decision path is 2.3 ns at tt and 3.7 ns at ss_n40C_1v76. The live target path still misses the 200 MHz gated time at the slow corner, so the first D after an acquisition must be confirmed exactly in the F window, which turns a late target into a restart instead of a wrong code.
