# Model: pick reset later than the capture

## What failed

The ring-half model cleared the picks t_pick_reset after the close and captured the ring's outputs t_capture after the close, in that order, waiting t_capture − t_pick_reset between the two. With the clock-buffered picks the ring fit gives t_pick_reset = 612 ps at tt_025C_1v80, later than t_capture (382 ps, half of t_posclk). The wait went negative, the capture and posclk never came where they should, and the fitted model at tt never locked: phase_error_ps = 250, lock_cycles = 81, 19 failures in the main sequence. With the same fit and t_pick_reset set to 300 ps the model locked in 9 cycles.

## Fix

The pick reset and the capture now run as two separate branches after the close, so either can come first. With the tt fit (replica offsets, TDC thresholds and the first SAR unit included) the model passes the main sequence under Icarus and Verilator: lock_cycles = 9, relock_cycles = 9, phase_error_ps = 28.6.
