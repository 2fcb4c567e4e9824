#!/usr/bin/env python3
"""Writes doc/plots/loop_lock.png: edge offsets of ckdll against ckref and the lock pin, from loop runs."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import edges  # noqa: E402


def offsets(reference, output):
    # The output edge that each reference edge launches comes within 2 ns after it or 1 ns before.
    times, values = [], []
    for edge in reference:
        near = output[(output > edge - 1e-9) & (output < edge + 2e-9)]
        if len(near):
            times.append(edge)
            values.append((near[0] - edge) * 1e12)
    return np.array(times), np.array(values)


parser = argparse.ArgumentParser()
parser.add_argument("runs", nargs="+", metavar="CORNER=WAVEFILE", help="loop_wave.txt of each corner's run")
arguments = parser.parse_args()

figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
for run in arguments.runs:
    corner, path = run.split("=", 1)
    waves = edges.read_wrdata(path)
    level = float(np.median(waves.column("v(vdd)"))) / 2
    ckref, ckdll, lock = (waves.column(name) for name in ("v(ckref)", "v(ckdll)", "v(lock)"))
    for kind, marker in (("rise", "^"), ("fall", "v")):
        times, values = offsets(edges.crossings(waves.time, ckref, level, kind),
                                edges.crossings(waves.time, ckdll, level, kind))
        line, = axes.plot(times * 1e9, values, marker=marker, markersize=4, linewidth=0.8,
                          label=f"{corner} {kind}")
    locked = edges.crossings(waves.time, lock, level, "rise")
    if len(locked):
        axes.axvline(locked[0] * 1e9, color=line.get_color(), linestyle=":", linewidth=0.8)
axes.axhspan(-40, 40, color="tab:green", alpha=0.12, label="within 40 ps")
axes.set_xlabel("time (ns); dotted: lock rises")
axes.set_ylabel("ckdll - ckref (ps)")
axes.set_ylim(-100, 350)
axes.set_title("Loop on transistors at 200 MHz, schematic", fontsize=10)
axes.legend(fontsize=6, ncol=2, loc="upper right")
figure.tight_layout()
figure.savefig(Path(__file__).with_suffix(".png"))
