#!/usr/bin/env python3
"""Supply power of the loop deck by block of the analog core.

    loop_power.py deck OUT_DIR      writes a copy of bench/loop.sp whose core blocks each take the
                                    supply through their own 0 V source, and its configuration
    loop_power.py table RUN_DIR     prints each block's mean power before enable, in acquisition
                                    and after lock, from the run's loop_power.txt and loop_wave.txt

The deck is a scratch copy for `make loop-power`, not a bench of signoff/estrel.toml.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STOP = "81n"
START = 5e-9    # after the uic start's power-up transient


def split_supplies(core_text):
    """Give every instance of estrel_core its own supply node and 0 V source."""
    lines = []
    for line in core_text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += "\n" + line
        else:
            lines.append(line)
    out, names = [], []
    for line in lines:
        if line.startswith("x"):
            name = line.split()[0]
            parts = re.split(r"(\s+)", line)
            supply = [i for i, part in enumerate(parts) if part == "vdd"]
            if not supply:
                raise SystemExit(f"loop_power: {name} has no vdd pin")
            parts[supply[-1]] = f"vdd_{name}"
            out += ["".join(parts), f"v_{name} vdd vdd_{name} 0"]
            names.append(name)
        else:
            out.append(line)
    if not names:
        raise SystemExit("loop_power: no instances in estrel_core")
    return "\n".join(out), names


def write_deck(out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    core, names = split_supplies((ROOT / "spice/estrel_core.sp").read_text())
    (out_dir / "estrel_core_power.sp").write_text(core)

    deck = (ROOT / "bench/loop.sp").read_text()
    edits = [
        (".include $ROOT/spice/estrel_core.sp", f".include $ROOT/{out_dir}/estrel_core_power.sp"),
        (".param stop_time=103n", f".param stop_time={STOP}"),
    ]
    for old, new in edits:
        if old not in deck:
            raise SystemExit(f"loop_power: bench/loop.sp has no line '{old}'")
        deck = deck.replace(old, new)
    deck, count = re.subn(r"\nshell python3 [^\n]*\n", "\n", deck)
    if count != 1:
        raise SystemExit("loop_power: bench/loop.sp must have exactly one shell line")
    branches = " ".join(f"v.xdll.xcore.v_{name}#branch" for name in names)
    saves = " ".join(f"i(v.xdll.xcore.v_{name})" for name in names)
    if "rusage all\n" not in deck or ".control\n" not in deck:
        raise SystemExit("loop_power: bench/loop.sp has no .control block with rusage")
    deck = deck.replace(".control\n", f".save {saves}\n.control\n", 1)
    deck = deck.replace("rusage all\n", f"rusage all\nwrdata loop_power.txt {branches}\n", 1)
    (out_dir / "loop_power.sp").write_text(deck)

    config = (ROOT / "signoff/estrel.toml").read_text()
    head = config.split("\n[[bench]]", 1)[0]
    (out_dir / "loop_power.toml").write_text(
        head + f'\n\n[[bench]]\nname = "loop_power"\ndeck = "{out_dir}/loop_power.sp"\nminutes = 25\n')


def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SystemExit(f"loop_power: no samples between {start:.3e} and {stop:.3e} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def table(run_dir):
    run_dir = Path(run_dir)
    wave = edges.read_wrdata(run_dir / "loop_wave.txt")
    supply = wave.column("v(vdd)")
    enable = edges.crossings(wave.time, wave.column("v(xdll.run)"), 0.9, "rise")
    enable = enable[enable > START]
    lock = edges.crossings(wave.time, wave.column("v(lock)"), 0.9, "rise")
    if len(enable) == 0 or len(lock) == 0:
        raise SystemExit("loop_power: run or lock never rises")
    windows = [("before run", START, enable[0]), ("acquisition", enable[0], lock[0]),
               ("locked", lock[0], wave.time[-1])]

    power = edges.read_wrdata(run_dir / "loop_power.txt")
    names = [name for name in power.names if name != "time"]
    if not names:
        raise SystemExit("loop_power: loop_power.txt has no branch columns")
    vdd = float(np.mean(supply))
    print("| Block | " + " | ".join(f"{label} (mW)" for label, _, _ in windows) + " |")
    print("|---|" + "---|" * len(windows))
    totals = np.zeros(len(windows))
    for name in names:
        block = re.sub(r"^v\.xdll\.xcore\.v_x|#branch$", "", name)
        row = np.array([mean(power.time, power.column(name), a, b) * vdd * 1e3 for _, a, b in windows])
        totals += row
        print(f"| {block} | " + " | ".join(f"{value:.2f}" for value in row) + " |")
    print("| sum of blocks | " + " | ".join(f"{value:.2f}" for value in totals) + " |")
    whole = [-mean(wave.time, wave.column("i(vdd)") * supply, a, b) * 1e3 for _, a, b in windows]
    print("| whole supply | " + " | ".join(f"{value:.2f}" for value in whole) + " |")
    print("windows (ns): " + ", ".join(f"{label} {a * 1e9:.2f} to {b * 1e9:.2f}" for label, a, b in windows))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("deck", "table"):
        raise SystemExit(__doc__)
    if sys.argv[1] == "deck":
        write_deck(sys.argv[2])
    else:
        table(sys.argv[2])
