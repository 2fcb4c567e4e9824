import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop_ic  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return [path]


def test_finds_stages_through_the_hierarchy(tmp_path):
    netlist = write(tmp_path, """.subckt top a vdd vss
xcore a vdd vss core
.ends
.subckt core a vdd vss
xring a b vbn vbp vdd vss ring_inv m=8
xgate a b
+ c vbn vbp vdd vss ring_nor
xbuf a c vss vss vdd vdd d sky130_fd_sc_hd__inv_1
.ends
""")
    paths = loop_ic.starved_paths(loop_ic.read_subcircuits(netlist), "top", "xdll")
    assert paths == ["xdll.xcore.xring", "xdll.xcore.xgate"]


def test_missing_top_fails(tmp_path):
    netlist = write(tmp_path, ".subckt other a\n.ends\n")
    with pytest.raises(ValueError):
        loop_ic.starved_paths(loop_ic.read_subcircuits(netlist), "top", "xdll")


def test_the_product_netlist_gives_every_stage():
    result = subprocess.run([sys.executable, str(ROOT / "bench/loop_ic.py"), *map(str, sorted((ROOT / "spice").glob("*.sp")))],
                            capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(".ic")]
    assert len(lines) > 100
    assert ".ic v(xdll.xcore.xring_h.xnor.ps)={vdd}" in lines
