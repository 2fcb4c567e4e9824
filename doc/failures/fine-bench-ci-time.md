# Fine bench: past its minutes in CI

## What failed

In CI on a clean clone the `fine` bench ran past its 25 minutes at all three corners, so fine_sweep had no figure. Three things added up once every kit cell was simulated on its extracted layout capacitance:

- Each time point costs more. On SPARSE 1.3 the 14 ns calibration run alone took about 3.7 minutes at tt and ss here, and at the 10 ps largest step the cost follows the simulated time, busy or idle.
- The sweep falls back to 100 MHz at tt as well as at ss (see "Fine bench: sweep at tt falls back to 100 MHz"), which doubles its simulated time there.
- The selector's tap probes were renamed by signoff and failed (see "Fine bench: SEL taps unmeasured once kit cells were extracted"). The sweep's lead parameters then stayed unset and the run went on at 200 MHz with every lead the same, which CI saw only as a time-out.

The whole sweep of eight leads at 100 MHz simulates 198.5 ns after the calibration run, and took 23.5 minutes at tt and 23.9 minutes at ss here even on KLU.

## Fix

The bench runs on KLU, which gave the same calibration figures as SPARSE 1.3 within 0.04 ps and ran the calibration run about 1.8 times faster, and the sweep stops 2 ns into its last measured window. CI runs leads 5 to 7 only, and `make fine-sweep` keeps the whole sweep outside CI. The whole sweep finds its worst error at lead 6 or 7 at every corner on this revision. Leads 6 and 7 alone read 3.1 ps low at ss, where lead 6 lies within about 0.5 ps of a switching point of F and read one code higher, so lead 5 runs ahead of them ("Fine path and output", Leads in CI and the whole sweep). The CI bench took 14.4, 14.8 and 9.9 minutes at tt, ss and ff here with other runs on the machine, against a limit of 25 minutes.
