# CTRL: a stale valid after a second enable

## What failed

CTRL ignored `valid` for one `clk_half` cycle after an acquire and then trusted it. After a disable the rings stop with the banks still full, so on a second enable each half keeps its old `valid` until its first windows have run: the H half's first window comes a reference cycle after `run`, and with the registered live target and the strobe before `posclk` the set is cleared up to two `clk_half` cycles after the acquire. Taking `valid` on the falling edge of `clk_half` as well made the first sample of a stale `valid` earlier still. bypass could then fall on the old set, and the new acquisition would clear the bank under a running output. The stand-in core dropped `valid` after one window, so the bench did not show it.

## Fix

After an acquire CTRL waits until it has seen each half's `valid` low on a rising edge before it trusts it again. Only the first edge of an acquire held over several edges restarts the wait, because the core starts only once. A preset keeps the one-cycle rule, because it may leave `valid` high throughout. The stand-in now keeps a stale `valid` for two windows and takes six windows to load, as the core logic does, and a planted bug without the wait is caught by the second-enable case.
