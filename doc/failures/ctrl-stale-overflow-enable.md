# CTRL: stale overflow flags restart acquisition at enable

## What failed

In the closed loop at tt (transistors, logic as RTL under d_cosim) both halves' overflow flags were high from power-up until the first windows after the enabling write. The ring's overflow latch (a kit dfrtp) came up set, and the core logic's sticky copy had taken it on a posclk pulse at power-up. Neither can clear before the ring has closed a window, which needs run. CTRL sampled the flag on the enabling edge, its two synchronizer flops still showed it one clk_half cycle later, and it took the flag for a reference too slow for the counter. It raised clear and acquired a second time, two clk_half cycles after the first. Lock came 10 reference cycles after the enabling edge instead of 8. The same happens after any disable, because the core keeps its flags while the rings are stopped.

The logic bench did not show it, because its stand-in core came up with overflow low and cleared it on CTRL's clear alone.

## Fix

On the edge that starts the rings (en written while run is low), CTRL holds clear high for one more clk_half cycle and ignores both overflow flags on the next three rising edges. The clear reaches each half's first posclk, so the core drops a stale flag at its second posclk at the latest, 2.5 reference cycles after the enabling edge plus the posclk and flag delays (about 3.1 ns at ss). The sample taken on the second rising edge after the enable, 4 reference cycles after it, is then clean and sits in the second flop from the third. A real overflow is set-dominant in the core and is held until a posclk that sees clear, so a reference stopped or too slow for the counter at enable is still flagged, at most two edges later than before. Lock from an idle enable comes 7 reference cycles after the enable at the earliest, after the blank, so the blank costs no cycle.

The stand-in core now models the ring's latch (set at power-up, cleared after each posclk) and the core logic's toggle and sticky flag, and the logic bench has cases for stale flags at power-up and after a disable, for a reference stopped in the first window after an enable, from reset and after a disable, and for a reference too slow for the counter from the enable on.
