# Waveform measurements

The benches reduce ngspice transients to figures with `bench/edges.py`, and the closed-loop bench does it with the command `bench/loop_figures.py`. Both read the ASCII files that ngspice's `wrdata` writes and use Python 3 with numpy alone. Edges are compared pin to pin, so the reference is probed at the `ckref` pin (after the source impedance) and the output at `ckdll` (with its 50 fF load).

## Edges

Every clock and flag is sliced at half the supply. A trace changes state only when it leaves a band of ±10% of that level (±90 mV at 1.8 V) on the far side, and the edge is timed at its last crossing of the level before that, by linear interpolation between time points. Ringing inside the band therefore gives one edge. An excursion that crosses the level and returns to its own side of the band without reaching the far side is a partial pulse. It gives no edge but counts as a runt.

An output edge is paired with a reference edge by taking the nearest one inside a window. Alignment pairs edges of the same direction, and the offset is the `ckdll` time minus the `ckref` time, so a late output is positive.

## Cycles

The closed-loop figures count reference cycles from the enabling `clk_half` edge at time e0. With e1, e2, ... the `ckref` rising edges after e0, cycle j runs from e(j-1), exclusive, to ej, inclusive. The run's locked window holds N cycles and ends at eN. Its length N is given to the measurement, which fails if the file holds fewer cycles or ends less than a quarter period after eN. The lock figures read only the window, so a return to bypass after it does not disturb them.

## Figures

| Figure | Definition |
|---|---|
| `lock_cycles` | The cycle that holds the first rise of `lock` after e0. It is given only if `lock` stays high to eN and every edge of either pin from the rise to eN has a partner of the same direction on the other pin within 40 ps. Otherwise it is N + 1. No figure is formed if `lock` is already high at e0. |
| `phase_error_ps` | Over the last 8 cycles of the window, the mean offset of the rising output edges and the mean offset of the falling ones, each paired within a quarter period. The figure is the larger magnitude of the two. A reference edge without a partner leaves no figure. |
| `runt_pulses` | Over the whole run, every `ckdll` phase (high or low) between two edges that is shorter than 40% of the reference's shorter phase, plus every partial pulse. The reference's phases are the medians of its high and low times. Phases cut by the start or end of the data are not counted. |
| `relock_cycles` | Reference edges of both directions are taken from the first one at or after the disturbance. An edge is aligned if `ckdll` has an edge of the same direction within 40 ps of it. The figure is the time from the disturbed edge to the first of 4 aligned edges in a row, in reference periods (the median after the disturbance), rounded up to whole cycles after 1% is taken off to absorb jitter. If no such run exists it is the time to the last edge, so rounded, plus one. |
| `settled_delay_ps` | Each reference edge launches the next output edge of the opposite direction, within one period, because the rising `ckref` edge starts the H ring whose pick clears the output, and the falling edge starts the L ring. The figure is the mean of these delays over the last 4 whole cycles before a given time, both directions included. |
| `power_mw` | The mean of vdd times the supply current over whole cycles of the window (by default the last 8). The mean is a time integral by the trapezoid rule because transient steps are uneven. ngspice gives a source's branch current flowing into its positive node, so the current is negated. A power that is not positive leaves no figure, since it points to the wrong column or sign. |
| duty | Per whole cycle, from a rising edge to the next, the high time over the period. |

## Reading wrdata files

`wrdata` writes a time column before every vector, or a single time column with `set wr_singlescale`, and a line of names first with `set wr_vecnames`. The reader accepts all four forms. With a name line, the layout follows from the names. Without one, an even column count whose every other column repeats the first is read as pairs, and anything else as a single scale. The layout can be forced when a vector could equal the time itself. Vectors are named by the name line or, in a file without one, by the names that the caller gives. A 1-based position also selects a vector.

The reader stops with an error on a missing or empty file, a line of names without data, a token that is not a number, a row of the wrong width, a blank line inside the data (several plots or sweeps in one file), a value that is not finite, time that runs backwards or does not advance, paired time columns that disagree, and names that do not match the file. Asking for a vector that is not there is an error too.

## The loop_figures command

```
python3 bench/loop_figures.py loop.txt --enable-time 6.3e-9 --cycles 12 \
    --ckref 'v(ckref)' --ckdll 'v(ckdll)' --lock 'v(lock)' --current 'i(vvdd)' --vdd 1.8
```

| Argument | Meaning |
|---|---|
| `--enable-time` | time of the enabling `clk_half` edge, seconds |
| `--cycles` | N, the cycles of the window after enable |
| `--figures` | figures to print, by default `lock_cycles,phase_error_ps,runt_pulses,power_mw` |
| `--ckref`, `--ckdll` | vectors of the two pins |
| `--lock`, `--current` | vectors of the lock flag and of the supply source's branch current, needed by `lock_cycles` and `power_mw` |
| `--vdd` or `--vdd-column` | the supply as a number or as a vector; it sets the slicing level and the power |
| `--names` | comma-separated vector names of a file written without `wr_vecnames` |
| `--layout` | `auto` (default), `pairs` or `single` |
| `--power-cycles FIRST LAST` | cycles of the window averaged for power, default the last 8 |
| `--disturb-time` | time of the disturbance, needed by `relock_cycles` |
| `--tolerance` | alignment limit of `lock_cycles` and `relock_cycles`, default 40e-12 s |
| `--current-sign` | -1 (default) for a source's branch current, +1 for a current into the core |

The step figures `relock_cycles` and `settled_delay_ps` can be asked for as well. They read the same window, so relock counts only edges up to eN and the settled delay is taken over the 4 cycles before it. A run that starts in lock has no enable, so it passes the start of its window as `--enable-time`.

Each figure is printed as a `name = value` line. A file that cannot be read prints nothing. A figure that cannot be formed is left out and named on standard error. Either way the command exits with status 1.

## Tests

`tests/test_edges.py` and `tests/test_loop_figures.py` run the measurements against waveforms with known answers, built in numpy on uneven time steps or written by ngspice from the decks in `tests/cases/`. They cover:

- a 123 ps delay and a 30 ps lead, so that a factor of 2 or a wrong sign fails;
- 45% and 55% duty, so that swapped rising and falling edges fail;
- the worse of the rising and falling offsets in both orders, and with opposite signs;
- a lock flag in cycles 3, 5 and 7, a flag that never rises, one that drops again and one already high at enable, and edges 1 ps inside and outside 40 ps;
- full-swing runts of 30% (counted) and 50% (not counted) of the shorter phase, high and low, and partial pulses and dips that cross the level (counted) or stop short of it (not counted);
- relock after 400 ps late edges that ends on a falling edge (rounded up) or a rising one, a run of aligned edges broken by one late edge, and a run that never relocks;
- a settled delay that must come from the opposite output edge;
- supply current on uneven steps, where a plain sample mean would be wrong, and a current of the wrong sign;
- each of the four file forms, and every garbled or missing input listed above.
