#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import edges  # noqa: E402

PS = 1e-12
PINS = ("ckref", "ckdll", "lock")


class EdgeFileError(Exception):
    pass


def read_edges(path):
    """Edge lists of the model testbench's edge file, in seconds, and its lock window."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EdgeFileError(f"{path}: unreadable ({error})") from None
    found = {(pin, level): [] for pin in PINS for level in (0, 1)}
    window = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            if len(fields) == 3 and fields[0] in PINS and fields[1] in ("0", "1"):
                found[(fields[0], int(fields[1]))].append(float(fields[2]) * PS)
            elif len(fields) == 3 and fields[0] == "window" and window is None:
                window = (float(fields[1]) * PS, int(fields[2]))
            else:
                raise ValueError
        except ValueError:
            raise EdgeFileError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if window is None:
        raise EdgeFileError(f"{path}: no lock window")
    for pin in ("ckref", "ckdll"):
        if not found[(pin, 1)] or not found[(pin, 0)]:
            raise EdgeFileError(f"{path}: no {pin} edges")
    return found, window


def lock_cycles(path):
    """Reference cycles from enable to lock, by the loop's own measurement."""
    found, (enable, cycles) = read_edges(path)
    return edges.lock_cycles(found[("ckref", 1)], found[("ckref", 0)], found[("ckdll", 1)],
                             found[("ckdll", 0)], found[("lock", 1)], found[("lock", 0)],
                             enable, cycles)


def main():
    parser = argparse.ArgumentParser(description="Lock count of a model run from its edge file.")
    parser.add_argument("edge_file")
    parser.add_argument("--name", default="lock_cycles", help="figure name to print")
    args = parser.parse_args()
    try:
        count = lock_cycles(args.edge_file)
    except (EdgeFileError, edges.MeasurementError) as error:
        print(f"lock_count: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
