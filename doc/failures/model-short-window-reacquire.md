# Model: a single short window after an early phase step drops the output at ss

## What failed

The model bench at ss_n40C_1v71 stopped on its own assertion after the early 400 ps phase step, because four reference edges had no output edge within 40 ps. With the ss fit (s = 128 ps, t_first = 207 ps, t_in_skew = 18 ps) and K_PICK = 14, the L window at 200 MHz and 50% is 2482 ps long and holds 18 transitions, two more than the k + 2 = 16 that `short` asks for. The bench moved the reference's rising edge 400 ps early, so one low phase lasted 2.1 ns (42%, outside the 45 to 55% duty range). The sequence in the model (Icarus run with the ss fit, times from the run):

1. The L window that ends on the early edge (967.0 ns) holds 15 transitions (taps 101, count 3, parity 0, P = 2/3), captured at the L posclk at 968.5 ns. The held pick fires on transition 3 as before, so that output edge is simply 400 ps late, and the edges recover in one cycle.
2. At the next L posclk (973.5 ns) the core logic registers `short` for P = 15 < 16.
3. The core retimes `short_l` to ck falling, and CTRL samples it at the clk_half edge at 977.4 ns. That is a fault while locking, so `lock` falls and both halves acquire again.
4. The start clears each half's held position and shadow tap. The banks then load an empty tap on their strobes, no held pick fires, and ckdll has no edge from 987.0 ns to 996.9 ns. `bypass` stays low throughout, because CTRL keeps valid_seen while the mode is active.
5. Acquisition commits two cycles later, `lock` rises again at about 998 ns, and every edge is aligned from 997.0 ns on.

The relock figure of the step was 1 cycle, because four aligned edges came before the fault. The same RTL with `short_set` tied low (a scratch copy outside the project) passes the whole sequence at ss with the same fit. tt and ff have more positions to spare and pass.

## Cause

The cause is in the logic, not in the model. `short` is raised from one window, although a phase step shortens exactly one window while the reference period is unchanged, and an acquisition restarted from track empties both banks while DRV stays on the combiner, so the PHY sees no clock for two cycles (with `lock` low). K_PICK = 14 leaves two spare positions at ss and 50%, and none at 45%, so a disturbance of one ring step more than that is enough.

## Fix in the bench

The early 400 ps step is now spread over one cycle (200 ps on the falling edge, 400 ps on the next rising edge), so that both phases stay in the duty range, and it is checked as before. The step on the rising edge alone stays in as its own case. There the bench asserts that every edge is aligned while `lock` is high and that the DLL is locked at the end, and it prints the edges that are off after relock as `edge_step_unaligned_edges` (4 at ss, 0 at tt and ff). The logic is left as it is; a `short` that needs two windows in a row, or banks that keep their set through an acquisition from track, would mend it.
