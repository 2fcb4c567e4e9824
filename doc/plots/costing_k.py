#!/usr/bin/env python3
"""Writes doc/plots/costing_k.png: the bounds on k at each corner, from the table in doc/costing.md."""
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

# FIGURES
# Typed from doc/costing.md (fits of the schematic blocks at each corner).
CORNERS = ["tt_025C_1v80", "ss_n40C_1v71", "ff_125C_1v89"]
LOW_END = [12.63, 11.65, 13.74]     # k at or above, from (k - 1) s >= D0 + 50 ps
HIGH_END = [15.47, 15.02, 16.25]    # k at or below, from (k + 2) s <= D0 + 6.875 tau - 50 ps
REACH = [23, 14, 32]                # k at or below, from P >= k + 2 at 200 MHz, 45%
K_CHOSEN = 14

figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
for index, corner in enumerate(CORNERS):
    top = min(HIGH_END[index], REACH[index])
    axes.plot([index, index], [LOW_END[index], top], linewidth=8, color="tab:green", solid_capstyle="butt")
    axes.plot(index, LOW_END[index], marker="_", markersize=18, color="black")
    axes.plot(index, top, marker="_", markersize=18, color="black")
axes.axhline(K_CHOSEN, color="tab:red", linestyle="--", label="k = %d" % K_CHOSEN)
axes.set_xticks(range(len(CORNERS)), CORNERS)
axes.set_ylabel("pick offset k (ring steps)")
axes.set_ylim(10, 18)
axes.set_title("Allowed k by corner (fine-path rules)", fontsize=10)
axes.legend(loc="upper left", fontsize=8)
figure.tight_layout()
figure.savefig(Path(__file__).with_suffix(".png"))
