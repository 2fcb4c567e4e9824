# Model: real-valued delays that only one simulator ran

## What failed

The first block models delayed their edges with intra-assignment non-blocking delays (`out <= #(delay) in`) and launched events from processes with list sensitivity (`always @(ck or run)`). Icarus ran them. Verilator 5.046 with `--timing` built them without an error but never updated the delayed outputs, and a process that forked a delayed task from a list-sensitive block stopped the run at time 0 with DIDNOTCONVERGE. A later testbench analysis that kept edges in a queue and unpacked real arrays inside a function crashed Icarus with a segmentation fault before the first time step. Icarus also refused `automatic` variables declared in a static process and function arguments other than inputs.

## Fix

Every delay is now an automatic task that waits and assigns, forked with `join_none` from a process sensitive to `posedge x or negedge x`, with the level copied into a module variable first. Latches are `always_latch`. The analysis functions use scalars and plain loops. The runner builds both simulators every time and fails when their figures differ, so a construct that one simulator drops shows at once.
