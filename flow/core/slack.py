#!/usr/bin/env python3
"""Worst setup and hold slack from OpenSTA logs, one log a corner."""

import argparse
import re
import sys

WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")


def worst_slacks(text):
    """{'max': slack, 'min': slack} from report_worst_slack lines; raises on anything missing."""
    found = {}
    for line in text.splitlines():
        match = WORST.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ValueError(f"two '{match.group(1)}' slack lines")
            found[match.group(1)] = float(match.group(2))
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"no worst {kind} slack line")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="CORNER=LOG")
    args = parser.parse_args()
    failed = False
    for item in args.logs:
        corner, _, path = item.partition("=")
        if not corner or not path:
            print(f"slack: bad argument {item}", file=sys.stderr)
            return 1
        try:
            with open(path) as handle:
                slacks = worst_slacks(handle.read())
        except (OSError, ValueError) as error:
            print(f"slack: {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"setup_slack_{corner} = {slacks['max']:.3f}")
        print(f"hold_slack_{corner} = {slacks['min']:.3f}")
        if slacks["max"] < 0 or slacks["min"] < 0:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
