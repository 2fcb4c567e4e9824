# REPL1: TDC word settled after posclk

## What failed

The core logic takes REPL1's word at `posclk` and reads it as the word of the window that has just closed. In the whole-DLL run at tt (schematic, logic as RTL) the H half's word changed up to 50 ps after `posclk_h`, so its first D window read the word of the window before, and lock came one reference cycle late. The L half's word settled 77 ps before `posclk_l`, less than the setup time of the logic's flops (dfrtp_1, about 0.15 ns at tt for the word's slew).

## Cause

From the close, the ring half waits one REFBUF NAND and eleven kit buffers before `posclk`, about 0.95 ns at tt. In that time REPL1 passed the close through an inv_1, the TDC head (inv_4, eight inv_2) and the first line stage (close tap 1 at 0.37 to 0.40 ns), waited for a tie to resolve (sample at 0.70 to 0.73 ns) and got the word out of its flops (0.90 to 0.93 ns).

The halves differed by about 0.1 ns because each TDC took the clock that rises at its close (ck for the L half, ckb for the H half), while each ring gate closes on the other clock falling. The L TDC therefore started a NAND ahead of its gate, and the H TDC a REFBUF inverter behind ck, only about 30 ps ahead of its gate.

## Fix

- Each TDC takes the clock that falls at its half's close (ckb for the L half, ck for the H half) straight into its head, as the ring gate does, and the REFBUF copy's matching output straight into the replica head. Every REFBUF copy carries the new clock loads.
- The head's first stage is an inv_8 on both inputs, which brought close tap 1 about 50 ps sooner in a standalone TDC deck.
- The retiming wait shrank from slow_delay size 3 to 1.5. The sample comes about 250 ps after close tap 1 at tt, where a tie within 0.3 ps took 190 to 210 ps to resolve in the standalone deck.
- The TDC outputs now carry 5 fF for the route and the logic's pins, which costs about 35 ps of flop delay at tt.

At tt the word now settles 166 to 218 ps before `posclk`, both halves read their own word in their first D window, and lock rises 7.2 cycles after enable ("Replica lines and code generators", Output timing). At ff the lead is 170 to 189 ps. The replica offsets and TDC thresholds in the fine bench moved by less than 2 ps at tt and ff.

At ss the word leads `posclk` by 0.23 to 0.32 ns, short of the 0.44 ns setup of dfrtp_1 in the kit's ss_n40C_1v60 Liberty corner (0.31 ns at ss_n40C_1v76). That part is not fixed: REPL1 needs about 1.05 ns from the close to a settled word at ss, and `posclk` comes 1.29 to 1.37 ns after the close.

A TSPC flop (tspc_dffr) in place of the dfxtp_1 was tried in the standalone deck. Its output rose about 100 ps sooner, but fell only 10 ps sooner, and its clock needed a larger buffer, so the word came no earlier.
