#!/usr/bin/env python3
"""Writes spice/sel.sp: the two antiphase SEL lines, their loads and the tap buses."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
L = []
w = L.append
w(".subckt sel in d0 d1 d2 tap_a tap_b vbn vbp vdd vss")
w("")
w("* COMPLEMENTARY LINES")
w("* Two lines of the ring's own stage run in antiphase, so every tap has a rising copy one stage")
w("* (one ring step) after the one before. Line a starts at the input itself to keep D = 0 lean.")
w("* Stage 9 of each line is a dummy load for tap 8.")
w("xsplit in b0 vdd vss fine_split")
node = lambda line, i: "in" if (line == "a" and i == 0) else f"{line}{i}"
for line in "ab":
    for i in range(1, 10):
        w(f"x{line}{i} {node(line, i - 1)} {node(line, i)} vbn vbp vdd vss ring_inv")
for i in range(9):
    w(f"xc{i} {node('a', i)} {node('b', i)} vdd vss fine_xc")
w("")
w("* TAP DECODER")
for j in range(3):
    w(f"xdn{j} d{j} vss vss vdd vdd dn{j} sky130_fd_sc_hd__inv_1")
for i in range(8):
    lits = " ".join(("dn" if (i >> j) & 1 else "d") + str(j) for j in range(3))
    w(f"xe{i} {lits} vss vss vdd vdd e{i} sky130_fd_sc_hd__nor3_1")
tap = lambda i: node("a", i) if i % 2 == 0 else node("b", i)
loads = {node(l, i): 0 for l in "ab" for i in range(9)}
w("")
w("* BUS RESTORE")
w("* The buses are pulled down by the selected tap and restored while the pick is low, so only")
w("* the falling edge at tap_a and tap_b is timed.")
w("xra in tap_a vdd fine_reset")
w("xrb in tap_b vdd fine_reset")
w("")
w("* TAP D TO TAP_A")
for i in range(8):
    w(f"xta{i} {tap(i)} e{i} tap_a vss fine_tri")
    loads[tap(i)] += 1
w("")
w("* TAP D+1 TO TAP_B")
for i in range(1, 9):
    w(f"xtb{i} {tap(i)} e{i - 1} tap_b vss fine_tri")
    loads[tap(i)] += 1
w("")
w("* DUMMY TAP LOADS")
w("* Every line node carries two tristate inputs, so both lines see the same load at every stage.")
for n, count in loads.items():
    for k in range(2 - count):
        w(f"xd_{n}_{k} {n} vss fine_load")
w("")
w("* WIRE LOADS (estimates)")
for l in "ab":
    for i in range(10):
        if node(l, i) != "in":
            w(f"cw{l}{i} {node(l, i)} vss 1f")
w("cwin in vss 1f")
w("cwtapa tap_a vss 3f")
w("cwtapb tap_b vss 3f")
w(".ends")
(HERE / "sel.sp").write_text("* Written by spice/sel_netlist.py; change the script, not this file.\n" + "\n".join(L) + "\n")
