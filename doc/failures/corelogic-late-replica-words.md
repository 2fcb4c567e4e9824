# Core logic: replica words that settle after posclk

## What failed

The logic takes `tdc_q` and `sar_f` at `posclk` and judges them as the words of the window that has just closed. In the transistor run of the whole DLL at tt (logic as RTL under d_cosim), neither word was settled at `posclk` in every window:

- The H half's TDC word changed 0 to 48 ps after `posclk_h`, so at each change of D the logic read the previous window's word. The first window on a new live target read the all-zero word of the window before it, which had no live pick, and the D move that followed cost a restart. The L half's word settled 73 to 90 ps before `posclk_l`, which is less than a flop's setup time.
- REPL2's three decisions came 0.27 to 2.2 ns after `posclk` in both halves (2.3 to 3.3 ns after the close), because each is retimed a slow delay after its own close-path edge. `posclk` therefore took the previous window's F. Both halves loaded F = 7, the F of the D window, in which REPL2 still ran at D = 0, where the F window's own F was 2 in the L half.

Neither the testbench nor the model shows this: both present the words before `posclk` (the model's REPL2 answers 250 ps after the close).

## Fix

F is now taken straight from `sar_f` into the shadow at the `posclk` that judges the F window, which ends the window after it. REPL2's decisions for the F window have settled by then, and its next decisions come only after that `posclk` (0.27 ns after it at the earliest in the tt run). The flop that caught `sar_f` at the F window's own `posclk` is gone. This costs no window, because the set was already committed at that `posclk`. In the tt loop run `sar_f` held 2 (L) and 1 (H) at the two commit edges, where the old rule took 7 in both.

The logic testbench and the model now present `sar_f` after `posclk` (0.3 ns after it in the testbench, 3.3 ns after the close in the model), and a planted copy of the old rule fails the testbench with 83 misses. Both halves still take `acquire`, `load` and `clear` through a flop: without it the H half's control cone misses setup by 2.1 ns at ss_n40C_1v60, and it would gain no window in the start-up acquisition anyway.

The TDC word was fixed in REPL1 afterwards: each TDC now closes on the clock that falls at its half's close, with a faster head and a shorter retiming wait, and the word settles 166 to 218 ps before `posclk` at tt. It is still short of the flops' setup time at ss (doc/failures/repl-tdc-word-late.md).
