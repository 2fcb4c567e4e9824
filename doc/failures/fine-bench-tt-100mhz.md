# Fine bench: sweep at tt falls back to 100 MHz

## What failed

Once the kit cells were simulated on their extracted layout, REPL2's last sample in the fine bench moved from 2.88 ns to 3.09 ns after the close at tt (5.04 ns at ss). The bench loads the bank 0.6 ns after that sample, and at 200 MHz the load must also end 0.4 ns before the pick of the last lead, which comes 0.97 ns before the next reference edge at tt. That leaves 4.03 ns from the reference edge, against the 4.21 ns needed, so the sweep runs at 100 MHz at tt as well as at ss (period_ns = 10 in every design run of the `fine` bench on this revision).

A sweep at 100 MHz takes twice the simulated time of one at 200 MHz, which is the main reason the bench no longer fits CI's minutes with all eight leads.

## Status

Open. The cause is REPL2's latency (the pending row repl2_latency_ss), which now misses the bench's 200 MHz window at tt too. The bench's own timing is unchanged.
