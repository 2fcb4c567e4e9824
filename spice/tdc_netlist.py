#!/usr/bin/env python3
"""Writes spice/tdc.sp: the TDC line, its close copies and the arbiters."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
L = []
w = L.append
w(".subckt tdc in close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss")
w("")
w("* REPLICA LINE")
w("* SEL's own line behind a kit inverter: line a starts at the inverter's output x, line b at its")
w("* complement, with cross-couplers at every node. Tap k rises on a(k) for odd k and on b(k) for")
w("* even k. Taps 2 to 9 are sampled, and stage 10 loads tap 9. Seven dummy inverters give in the")
w("* load that close sees.")
w("xin in vss vss vdd vdd a0 sky130_fd_sc_hd__inv_2")
for n in range(7):
    w(f"xindummy{n} in vss vss vdd vdd in_dummy{n} sky130_fd_sc_hd__inv_2")
w("xsplit a0 b0 vdd vss fine_split")
for k in range(1, 11):
    w(f"xa{k} a{k-1} a{k} vbn vbp vdd vss ring_inv")
    w(f"xb{k} b{k-1} b{k} vbn vbp vdd vss ring_inv")
for k in range(0, 10):
    w(f"xc{k} a{k} b{k} vdd vss fine_xc")
w("")
w("* CLOSE LINE")
w("* The close runs through the same inverter and one stage of the same line, so its edge at the")
w("* arbiters has the shape of a tap edge. Everything here is eight copies in parallel (m = 8),")
w("* because close tap 1 drives eight arbiters. Against it, replica tap k wins exactly when the")
w("* gap exceeds (k - 1) steps.")
w("* ngspice does not scale kit cells by m, so the input inverter is eight instances.")
for n in range(8):
    w(f"xcin{n} close vss vss vdd vdd ca0 sky130_fd_sc_hd__inv_2")
w("xcsplit ca0 cb0 vdd vss fine_split m=8")
w("xca1 ca0 ca1 vbn vbp vdd vss ring_inv m=8")
w("xcb1 cb0 cb1 vbn vbp vdd vss ring_inv m=8")
w("xca2 ca1 ca2 vbn vbp vdd vss ring_inv m=8")
w("xcb2 cb1 cb2 vbn vbp vdd vss ring_inv m=8")
w("xcc0 ca0 cb0 vdd vss fine_xc m=8")
w("xcc1 ca1 cb1 vdd vss fine_xc m=8")
w("")
w("* ARBITERS")
for j in range(8):
    k = j + 2
    rise = f"a{k}" if k % 2 else f"b{k}"
    w(f"xm{j} {rise} ca1 win{j} lose{j} vdd vss bbpd_mutex")
w("")
w("* NODE LOADS")
w("* From stage 1 on, every node of both lines carries an arbiter input and a fine_load, as the")
w("* close line's stage 1 does, so the two lines match stage for stage. A node that is not")
w("* compared gets an arbiter whose other input is held low. Node 0 carries two fine_loads.")
for line in "ab":
    w(f"xl{line}0 {line}0 vss fine_load m=2")
for line in "ab":
    w(f"xl{line}1 {line}1 vss fine_load")
    w(f"xd1{line} {line}1 vss dwin1{line} dlose1{line} vdd vss bbpd_mutex")
for k in range(2, 10):
    for line in "ab":
        w(f"xl{line}{k} {line}{k} vss fine_load")
    fall = f"b{k}" if k % 2 else f"a{k}"
    w(f"xd{k} {fall} vss dwin{k} dlose{k} vdd vss bbpd_mutex")
w("xlca0 ca0 vss fine_load m=16")
w("xlcb0 cb0 vss fine_load m=16")
w("xlca1 ca1 vss fine_load m=8")
w("xlcb1 cb1 vss fine_load m=8")
w("xdcb1 cb1 vss cdwin cdlose vdd vss bbpd_mutex m=8")
w("")
w("* LOAD TRIM")
w("* Arbiter inputs load a node about 1.9 fF less than SEL's tristate inputs do, so every line")
w("* node gets a trim capacitor to keep the TDC step equal to SEL's.")
for k in range(1, 11):
    for line in "ab":
        w(f"xtrim{line}{k} {line}{k} vss tdc_trim")
w("xtrimca1 ca1 vss tdc_trim m=8")
w("xtrimcb1 cb1 vss tdc_trim m=8")
w("")
w("* RETIMING")
w("* The flops take the grants once the arbiters have settled, and before the replica edge falls")
w("* and hands every grant to the close. The loser outputs carry the flop input load as well.")
w("xk1 cb2 vss vss vdd vdd k1 sky130_fd_sc_hd__inv_1")
for n in range(2, 12):
    w(f"xk{n} k{n-1} vss vss vdd vdd k{n} sky130_fd_sc_hd__inv_1")
w("xk12 k11 vss vss vdd vdd sample sky130_fd_sc_hd__inv_2")
for j in range(8):
    w(f"xf{j} sample win{j} vss vss vdd vdd q{j} sky130_fd_sc_hd__dfxtp_1")
    w(f"xlose{j} lose{j} vss vss vdd vdd lose_load{j} sky130_fd_sc_hd__inv_1")
w("")
w("* WIRE LOADS (estimates)")
for k in range(0, 11):
    w(f"cwa{k} a{k} vss 1f")
    w(f"cwb{k} b{k} vss 1f")
w("cwca0 ca0 vss 8f")
w("cwcb0 cb0 vss 8f")
w("cwca1 ca1 vss 8f")
w("cwcb1 cb1 vss 8f")
w("cwsample sample vss 3f")
w(".ends")
(HERE / "tdc.sp").write_text("* Written by spice/tdc_netlist.py; change the script, not this file.\n" + "\n".join(L) + "\n")
