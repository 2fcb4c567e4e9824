#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402

PHASE_CYCLES = 8
POWER_CYCLES = 8
SETTLED_CYCLES = 4
LOOP_FIGURES = ("lock_cycles", "phase_error_ps", "runt_pulses", "power_mw")
STEP_FIGURES = ("relock_cycles", "settled_delay_ps")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Closed-loop figures of a transient from an ngspice wrdata file.")
    parser.add_argument("wavefile")
    parser.add_argument("--enable-time", type=float, required=True,
                        help="time of the enabling clk_half edge, seconds")
    parser.add_argument("--cycles", type=int, required=True,
                        help="reference cycles after enable that the window spans")
    # ngspice turns commas into blanks on a shell line, so the list may come either way.
    parser.add_argument("--figures", nargs="+", default=[",".join(LOOP_FIGURES)],
                        help="figures to print, separated by commas or blanks, from " + ", ".join(LOOP_FIGURES + STEP_FIGURES))
    parser.add_argument("--ckref", required=True, help="vector of the ckref pin")
    parser.add_argument("--ckdll", required=True, help="vector of the ckdll pin")
    parser.add_argument("--lock", help="vector of the lock pin (lock_cycles)")
    parser.add_argument("--current", help="vector of the supply source's branch current (power_mw)")
    supply = parser.add_mutually_exclusive_group(required=True)
    supply.add_argument("--vdd", type=float, help="supply voltage, volts")
    supply.add_argument("--vdd-column", help="vector of the supply voltage")
    parser.add_argument("--names", help="comma-separated vector names of a file without a header")
    parser.add_argument("--layout", choices=("auto", "pairs", "single"), default="auto")
    parser.add_argument("--phase-cycles", type=int, default=PHASE_CYCLES,
                        help=f"last cycles of the window over which phase_error_ps is taken (default {PHASE_CYCLES})")
    parser.add_argument("--power-cycles", type=int, nargs=2, metavar=("FIRST", "LAST"),
                        help="cycles after enable over which power is averaged (default: the last 8)")
    parser.add_argument("--disturb-time", type=float, help="time of the disturbance, seconds (relock_cycles)")
    parser.add_argument("--tolerance", type=float, default=edges.TOLERANCE,
                        help="alignment limit for lock_cycles and relock_cycles, seconds")
    parser.add_argument("--current-sign", type=float, default=-1.0,
                        help="-1 for an ngspice source branch current, +1 for a current into the core")
    arguments = parser.parse_args(argv)

    arguments.figures = [name.strip() for part in arguments.figures for name in part.split(",") if name.strip()]
    unknown = [name for name in arguments.figures if name not in LOOP_FIGURES + STEP_FIGURES]
    if unknown or not arguments.figures:
        parser.error(f"unknown or no figures: {', '.join(unknown)}")
    needs = {"lock_cycles": "lock", "power_mw": "current", "relock_cycles": "disturb_time"}
    for figure, option in needs.items():
        if figure in arguments.figures and getattr(arguments, option) is None:
            parser.error(f"{figure} needs --{option.replace('_', '-')}")
    return arguments


def figures(arguments):
    names = arguments.names.split(",") if arguments.names else None
    waves = edges.read_wrdata(arguments.wavefile, names=names, layout=arguments.layout)
    t = waves.time
    ckref = waves.column(arguments.ckref)
    ckdll = waves.column(arguments.ckdll)
    lock = waves.column(arguments.lock) if "lock_cycles" in arguments.figures else None
    current = waves.column(arguments.current) if "power_mw" in arguments.figures else None
    if arguments.vdd_column:
        supply = waves.column(arguments.vdd_column)
        level = float(np.median(supply)) / 2
    else:
        supply = arguments.vdd
        level = arguments.vdd / 2
    if not level > 0:
        raise edges.MeasurementError("supply voltage must be positive")

    # EDGES AND WINDOW
    if not t[0] <= arguments.enable_time < t[-1]:
        raise edges.MeasurementError(f"enable time {arguments.enable_time:g} s lies outside the data")
    ref_rise = edges.crossings(t, ckref, level, "rise")
    ref_fall = edges.crossings(t, ckref, level, "fall")
    out_rise = edges.crossings(t, ckdll, level, "rise")
    out_fall = edges.crossings(t, ckdll, level, "fall")
    bounds = edges.cycle_edges(ref_rise, arguments.enable_time, arguments.cycles)
    stop = bounds[-1]

    # Output edges of the last cycle may trail its reference edge, so the data must run on past it.
    if t[-1] < stop + edges.period(ref_rise) / 4:
        raise edges.MeasurementError("data ends less than a quarter period after the last cycle")

    # FIGURES
    def lock_figure():
        # A flag already set at enable has no rise to count, and would read as never locked.
        if np.interp(arguments.enable_time, t, lock) > level:
            raise edges.MeasurementError("lock is already asserted at the enable time")
        return edges.lock_cycles(ref_rise, ref_fall, out_rise, out_fall,
                                 edges.crossings(t, lock, level, "rise"), edges.crossings(t, lock, level, "fall"),
                                 arguments.enable_time, arguments.cycles, arguments.tolerance)

    def phase_figure():
        if not 1 <= arguments.phase_cycles <= arguments.cycles:
            raise edges.MeasurementError(f"phase cycles {arguments.phase_cycles} lie outside 1 to {arguments.cycles}")
        return edges.phase_error_ps(ref_rise, ref_fall, out_rise, out_fall, bounds[-1 - arguments.phase_cycles], stop)

    def power_figure():
        first, last = arguments.power_cycles or (arguments.cycles - POWER_CYCLES + 1, arguments.cycles)
        if not 1 <= first <= last <= arguments.cycles:
            raise edges.MeasurementError(f"power cycles {first} to {last} lie outside 1 to {arguments.cycles}")
        return edges.power_mw(t, current, supply, bounds[first - 1], bounds[last], arguments.current_sign)

    def relock_figure():
        if not arguments.enable_time <= arguments.disturb_time < stop:
            raise edges.MeasurementError("the disturbance lies outside the window")
        return edges.relock_cycles(ref_rise[ref_rise <= stop], ref_fall[ref_fall <= stop], out_rise, out_fall,
                                   arguments.disturb_time, arguments.tolerance)

    def settled_figure():
        if arguments.cycles < SETTLED_CYCLES:
            raise edges.MeasurementError(f"the window holds fewer than {SETTLED_CYCLES} cycles")
        return edges.settled_delay_ps(ref_rise, ref_fall, out_rise, out_fall, stop, SETTLED_CYCLES)

    measures = {
        "lock_cycles": (lock_figure, str),
        "phase_error_ps": (phase_figure, lambda value: f"{value:.3f}"),
        "runt_pulses": (lambda: edges.runt_pulses(t, ckref, ckdll, level), str),
        "power_mw": (power_figure, lambda value: f"{value:.4f}"),
        "relock_cycles": (relock_figure, str),
        "settled_delay_ps": (settled_figure, lambda value: f"{value:.3f}"),
    }
    results, failures = [], []
    for name in arguments.figures:
        compute, form = measures[name]
        try:
            results.append(f"{name} = {form(compute())}")
        except edges.MeasurementError as error:
            failures.append(f"{name}: {error}")
    return results, failures


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        results, failures = figures(arguments)
    except (edges.WaveformError, edges.MeasurementError) as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for line in results:
        print(line)
    for line in failures:
        print(f"loop_figures: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
