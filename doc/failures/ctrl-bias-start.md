# CTRL: first write before BIAS has settled

## What failed

CTRL took its first write on the third clk_half edge after rst_n rose, about 20 ns after the release at 200 MHz, and a write of en with mode lock or track starts the rings on that edge. BIAS started from rest is far slower. The `bias_start` bench (Core nets and timing, section Start-up, schematic with the kit cells extracted) put vbp within 1% of its final value 264.5 ns (tt), 363.6 ns (ss) and 184.8 ns (ff) after the start of the supply ramp, and the ring step 217.4, 341.0 and 128.7 ns. A DLL enabled as soon as CTRL allowed it could therefore measure its positions, D and F with a ring step that was still moving.

The power bench's copy of the loop deck at tt (Supply power by block, section The run with the other divider phase) enabled 21 to 26 ns after power-up. Both halves' window counts moved from 4 to 5 ring periods during acquisition, each half restarted its measurement, and lock rose 13.2 cycles after the enabling edge instead of 8.

## Cause

Nothing in CTRL tied the first accepted write to BIAS. The edge-3 rule only waits for the reset synchronizer, and the start-up table put the whole settling time on the host without giving it a number.

## Fix

CTRL counts 48 clk_half edges after its synchronizer releases and ignores every write until then, so the first write is taken on edge 51. STATUS bit 7 (ready) reads 1 from that edge, so a host can poll for it. rst_n may be released at power-up, and the fastest reference gives the shortest edges, so the count is sized at 200 MHz: edge 51 comes at least 500 ns after the release there, 136 ns beyond the slowest vbp figure, and at least 1 µs after it at 100 MHz. Reads, the synchronizer and every rule after the first write are unchanged, and the lock time is still counted from the enabling write.

- The logic bench holds a write on every edge from 1 to 50 and checks that it is ignored, checks that a single write on edge 51 raises run and acquire there, and checks that single writes on edges 49 and 50 leave no trace and that STATUS shows ready only from edge 51. A planted bug with a hold-off of zero edges fails these cases.
- The model bench's host waits for ready before it enables. Its lock figures did not change.
- The CTRL deck's host writes on edge 51. Its run at tt on kit cells took the write there and gave the same lock, relock and refresh intervals as before, within 0.01 reference cycle. The transistor loop starts BIAS at its operating point, so its logic shim forces the hold-off count to its end from time zero, and its host still writes on edge 3.

The hold-off is not checked against BIAS on transistors. No bench runs BIAS from rest together with CTRL and the rings, and an extracted BIAS, with its wire loads, has not been simulated.
