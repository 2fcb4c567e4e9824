# Loop deck: the logic was sent back in time

## What failed

Every loop run at tt, ss and ff printed between 4 and 16 errors from the Icarus shim, "time reversal" after "XSPICE time is behind vtime". signoff voids a run that prints an ngspice error, so the loop gave no signoff figure and stayed out of the configuration.

## Cause

d_cosim runs the logic forward only after an analog step is accepted, and it cannot take a step back. With an output delay of 10 ps, a logic output that changed more than 10 ps before the end of the step made d_cosim cut the analog step short at the output time plus a third of the delay. When the solver then rejected that shortened step and retried a smaller one, the next accepted time lay behind the logic's own time, and the shim was asked to run backwards. Internal `#` delays in the shim did the same.

## Fix

d_cosim's output delay is now 120 ps, longer than the largest time step of 100 ps. An output then always falls within the delay of the accepted time, d_cosim schedules it directly and never cuts the step, and a rejected step can no longer leave the logic ahead. Each output group's digital buffer carries the rest of its STA clock-to-output time, so the total is unchanged, and tests/test_loop_delays.py checks both the sums and that the delay exceeds the largest step. A 110 ns run at tt with a 100 ps delay printed no such error.
