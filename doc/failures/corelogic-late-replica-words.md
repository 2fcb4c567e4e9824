# Core logic: replica words that settle after posclk

## What failed

The logic takes `tdc_q` and `sar_f` at `posclk` and judges them as the words of the window that has just closed. In the transistor run of the whole DLL at tt (logic as RTL under d_cosim), neither word was settled at `posclk` in every window:

- The H half's TDC word changed 0 to 48 ps after `posclk_h`, so at each change of D the logic read the previous window's word. The first window on a new live target read the all-zero word of the window before it, which had no live pick, and the D move that followed cost a restart. The L half's word settled 73 to 90 ps before `posclk_l`, which is less than a flop's setup time.
- REPL2's three decisions came 0.27 to 2.2 ns after `posclk` in both halves (2.3 to 3.3 ns after the close), because each is retimed a slow delay after its own close-path edge. `posclk` therefore took the previous window's F. Both halves loaded F = 7, the F of the D window, in which REPL2 still ran at D = 0, where the F window's own F was 2 in the L half.

Neither the testbench nor the model shows this: both present the words before `posclk` (the model's REPL2 answers 250 ps after the close).

## Fix

Not made yet. The logic could load the shadow F straight from `sar_f` at the `posclk` after the F window, when the F window's decisions have had a whole cycle, with no extra window. This needs the testbench and the model to present `sar_f` after `posclk` as the transistors do, else they would take the F of the next window. The TDC word must settle before `posclk` with a flop's setup time to spare, so REPL1's retiming wait must shrink or `posclk` must come later.
