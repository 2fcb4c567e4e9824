#!/usr/bin/env python3
"""BIAS start-up from rest: the bench's starved-stage load, its configuration, and its figures.

    bias_start.py setup OUT_DIR     writes OUT_DIR/bias_load.sp, the starved stages of estrel_core
                                    as a BIAS load, and OUT_DIR/bias.toml, the bench bias_start
    bias_start.py figures [DIR]     prints the settling figures from DIR/bias_wave.txt (default
                                    $SIGNOFF_DIR), the post script of that bench
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
from loop_ic import read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STARVED = ("ring_inv", "ring_nor")
RUNNING_RING = "xcore.xring_h."   # replaced by the bench's running ring
BAND = 0.01
RAMP_START = 1e-9                 # bench/bias.sp's supply ramp
FINAL_SPAN = 20e-9                # final values are the means over the run's last 20 ns


# STARVED STAGES

def starved_stages(subcircuits, top="estrel_core", prefix="xcore"):
    """(hierarchical name, cell) of every starved stage, one entry for each parallel copy."""
    if top not in subcircuits:
        raise SystemExit(f"bias_start: no subcircuit {top}")
    found = []

    def walk(cell, path, multiplier):
        for instance, child, count in subcircuits[cell]:
            name = f"{path}.{instance}"
            if child in STARVED:
                found.extend([(name, child)] * (multiplier * count))
            elif child in subcircuits:
                walk(child, name, multiplier * count)

    walk(top, prefix, 1)
    return found


def load_deck(stages):
    """The starved stages as two inverter groups and the NORs, each group one instance with m.

    Half the inverters have their input low and drive the other half's inputs, as alternate
    stages of a line do at rest. The NORs are gated (b high), as a ring's is at rest. The devices
    of ring_inv and ring_nor carry m, so ngspice applies the instance's m to them.
    """
    kept = [(name, cell) for name, cell in stages if not name.startswith(RUNNING_RING)]
    if len(kept) != len(stages) - 3:
        raise SystemExit(f"bias_start: expected the running ring's 3 stages in {RUNNING_RING}")
    inverters = sum(1 for _, cell in kept if cell == "ring_inv")
    nors = len(kept) - inverters
    if inverters < 2 or nors < 1:
        raise SystemExit(f"bias_start: {inverters} inverters and {nors} NORs left, too few")
    blocks = {}
    for name, _ in kept:
        block = ".".join(name.split(".")[:2])
        blocks[block] = blocks.get(block, 0) + 1
    first = inverters // 2
    lines = [f"* {len(kept)} starved stages of estrel_core, written by bench/bias_start.py"]
    lines += [f"* {block}: {count}" for block, count in sorted(blocks.items())]
    lines += [".subckt bias_load vbn vbp vdd vss",
              f"xlow vss high vbn vbp vdd vss ring_inv m={first}",
              f"xhigh high low vbn vbp vdd vss ring_inv m={inverters - first}",
              f"xnor low vdd nor_out vbn vbp vdd vss ring_nor m={nors}",
              ".ends"]
    return "\n".join(lines) + "\n", len(kept)


def setup(out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    stages = starved_stages(read_subcircuits(sorted((ROOT / "spice").glob("*.sp"))))
    text, count = load_deck(stages)
    (out_dir / "bias_load.sp").write_text(text)
    config = (ROOT / "signoff/estrel.toml").read_text()
    head = config.split("\n[[bench]]", 1)[0]
    (out_dir / "bias.toml").write_text(
        head + '\n\n[[bench]]\nname = "bias_start"\ndeck = "bench/bias.sp"\n'
        'post = "python3 bench/bias_start.py figures"\nminutes = 20\n')
    print(f"bias_start: {count} starved stages in {out_dir / 'bias_load.sp'}, and the running ring")


# FIGURES

def settle_time(time, values, final):
    """Time after the ramp's start from which values stay within BAND of final."""
    outside = np.nonzero(np.abs(values - final) > BAND * abs(final))[0]
    if len(outside) == 0:
        raise SystemExit("bias_start: never outside the band, so the start is not in the run")
    if outside[-1] == len(values) - 1:
        raise SystemExit("bias_start: still outside the band at the end of the run")
    return time[outside[-1] + 1] - RAMP_START


def figures(run_dir):
    wave = edges.read_wrdata(Path(run_dir) / "bias_wave.txt")
    time = wave.time
    last = time >= time[-1] - FINAL_SPAN
    supply = float(np.mean(wave.column("v(vdd)")[last]))

    for name in ("vbn", "vbp"):
        values = wave.column(f"v({name})")
        final = float(np.mean(values[last]))
        drift = float(values[-1] - values[last][0])
        print(f"{name}_final_v = {final:.4f}")
        print(f"{name}_last_drift_mv = {drift * 1e3:.3f}")
        print(f"{name}_settle_ns = {settle_time(time, values, final) * 1e9:.2f}")

    rises = edges.crossings(time, wave.column("v(n0)"), supply / 2, "rise")
    if len(rises) < 20:
        raise SystemExit(f"bias_start: the running ring gave only {len(rises)} rising edges")
    steps = np.diff(rises) / 6
    middles = (rises[1:] + rises[:-1]) / 2
    final = float(np.mean(steps[middles >= time[-1] - FINAL_SPAN]))
    print(f"ring_step_final_ps = {final * 1e12:.2f}")
    print(f"ring_step_settle_ns = {settle_time(middles, steps, final) * 1e9:.2f}")
    print(f"ring_first_edge_ns = {(rises[0] - RAMP_START) * 1e9:.2f}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "setup":
        setup(sys.argv[2])
    elif len(sys.argv) in (2, 3) and sys.argv[1] == "figures":
        directory = sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise SystemExit("bias_start: no run folder (SIGNOFF_DIR is not set)")
        figures(directory)
    else:
        raise SystemExit(__doc__)
