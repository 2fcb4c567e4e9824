#!/usr/bin/env python3
"""MIX figures of the fine_path bench, formed from the delays printed in its run.log."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fine_path_deck  # noqa: E402

DELAY_LINE = re.compile(r"^([dm][lh])(\d+)\s*=\s*(\S+)\s+targ=")


class MeasurementError(Exception):
    """The delays needed for a figure are missing or cannot be read."""


def parse_delays(text):
    """Delays in seconds keyed by (name, cycle): d to ckdll and m to the MIX output, l or h for the half."""
    delays = {}
    for line in text.splitlines():
        match = DELAY_LINE.match(line.strip())
        if not match:
            continue
        key = (match.group(1), int(match.group(2)))
        if key in delays:
            raise MeasurementError(f"delay {key[0]}{key[1]} is printed twice")
        try:
            value = float(match.group(3))
        except ValueError:
            raise MeasurementError(f"delay {key[0]}{key[1]} reads {match.group(3)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"delay {key[0]}{key[1]} is {value}")
        delays[key] = value
    return delays


def mixer_sweep(delays, half, cycles):
    missing = [n for n in cycles if (half, n) not in delays]
    if missing:
        raise MeasurementError(f"no delay for {half} in cycles {missing}")
    return [delays[(half, n)] for n in cycles]


def mixer_figures(sweep):
    """Error, worst step error and mean step of one sweep: codes 0 to 7 and code 0 of the next tap.

    The error is the largest distance of codes 0 to 7 from the straight line from code 0 to the
    next tap's code 0, so a short last step counts.
    """
    if len(sweep) != 9:
        raise MeasurementError(f"a MIX sweep needs 9 delays, got {len(sweep)}")
    span = sweep[8] - sweep[0]
    if span <= 0:
        raise MeasurementError(f"the next tap is not later than code 0 ({span * 1e12:.1f} ps)")
    step = span / 8
    error = max(abs(sweep[code] - (sweep[0] + code * step)) for code in range(8))
    worst_step = max(abs(later - earlier - step) for earlier, later in zip(sweep, sweep[1:]))
    return error, worst_step, step


def figures(text):
    """MIX figures at its own output (into COMB) and at ckdll, the worse half of each."""
    delays = parse_delays(text)
    cycles = [fine_path_deck.INDEX[code] for code in fine_path_deck.MIX_CODES]
    mixer = [mixer_figures(mixer_sweep(delays, half, cycles)) for half in ("ml", "mh")]
    pin = [mixer_figures(mixer_sweep(delays, half, cycles)) for half in ("dl", "dh")]
    return {
        "mix_error_ps": 1e12 * max(result[0] for result in mixer),
        "mix_dnl_ps": 1e12 * max(result[1] for result in mixer),
        "mix_step_ps": 1e12 * sum(result[2] for result in mixer) / len(mixer),
        "mix_error_pin_ps": 1e12 * max(result[0] for result in pin),
        "mix_dnl_pin_ps": 1e12 * max(result[1] for result in pin),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("fine_figures: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            values = figures(handle.read())
    except (OSError, MeasurementError) as error:
        sys.exit(f"fine_figures: {path}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
