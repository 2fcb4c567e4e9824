# Core logic: live target and decisions past the slow corner

## What failed

Static timing of the synthesized half_logic (ideal clocks, 200 MHz) showed three paths that did not fit the slow corner, while the loop's fixed 0.5 ns d_cosim delay hid all of them:

- the combinational live target at an acquisition took 3.9 ns at ss_n40C_1v76 against a gated time of 2.25 ns, so the D window's pick misfired, the exact D check in the F window restarted the measurement and lock took two windows more. With a few ps of reference jitter the same exact check restarted most acquisitions in the model (10 cycles);
- the decision path took 4.4 ns at ss_n40C_1v76 and 6.1 ns at ss_n40C_1v60 against 5 ns, mostly the position arithmetic of the growing slip threshold and the distance compare;
- the strobe, 0.6 to 0.84 ns after `posclk`, raced the shadow registers written at that `posclk` and loaded the bank after the ring's next window had opened.

## Fix

The live target always leaves a flop, which costs one window of acquisition, and the exact D rule went with the combinational target, so a D one code away never restarts. The slip threshold is compared a cycle later, from registered positions and bounds, and the window-to-live distance is an equality of the raw count against per-phase expectations registered with the live position. `d_repl` has its own capture of the TDC word and its own copy of the state bit. OpenROAD sizes the gates against the slow corner. The bank is timed for a strobe that leads `posclk`, which the analog side has still to provide. CTRL takes `valid` on the falling edge of `clk_half` too, which keeps lock at 8 cycles in the model. The live target at ss still settles after the ring's deadline, because `posclk` comes 1.34 ns after the close there.
