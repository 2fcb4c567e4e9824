"""Known-answer tests of the loop's power breakdown by block."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "loop_power.py"
BLOCKS = ["v.xdll.xcore.v_xring_h#branch", "v.xdll.xcore.v_xrepl1_l#branch"]


def write_run(folder, ring_ma, repl_ma, run_at=20e-9, lock_at=50e-9, drop=None):
    """A run that draws constant block currents in each window: run rises at run_at, lock at lock_at."""
    time = np.linspace(0, 80e-9, 1601)
    run = np.where(time > run_at, 1.8, 0.0)
    lock = np.where(time > lock_at, 1.8, 0.0)
    window = np.select([time < run_at, time < lock_at], [0, 1], 2)
    ring = np.array(ring_ma)[window] * 1e-3
    repl = np.array(repl_ma)[window] * 1e-3
    total = -(ring + repl)
    wave = {"time": time, "v(lock)": lock, "i(vdd)": total, "v(vdd)": np.full_like(time, 1.8),
            "v(xdll.run)": run}
    if drop:
        wave.pop(drop)
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    np.savetxt(folder / "loop_wave.txt", rows, header=" ".join(names), comments="")
    rows = np.column_stack([time, ring, repl])
    np.savetxt(folder / "loop_power.txt", rows, header=" ".join(["time"] + BLOCKS), comments="")


def table(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "table", str(folder)],
                          capture_output=True, text=True)


def row(output, block):
    line = next(line for line in output.splitlines() if line.startswith(f"| {block} |"))
    return [float(cell) for cell in line.strip("|").split("|")[1:]]


def test_known_currents(tmp_path):
    write_run(tmp_path, ring_ma=[0.0, 1.0, 1.0], repl_ma=[2.0, 3.0, 0.5])
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "ring_h") == pytest.approx([0.0, 1.8, 1.8], abs=0.05)
    assert row(result.stdout, "repl1_l") == pytest.approx([3.6, 5.4, 0.9], abs=0.05)
    assert row(result.stdout, "sum of blocks") == pytest.approx([3.6, 7.2, 2.7], abs=0.05)
    assert row(result.stdout, "whole supply") == pytest.approx([3.6, 7.2, 2.7], abs=0.05)


def test_windows_follow_run_and_lock(tmp_path):
    write_run(tmp_path, ring_ma=[0.0, 2.0, 4.0], repl_ma=[0.0, 0.0, 0.0], run_at=30e-9, lock_at=40e-9)
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "ring_h") == pytest.approx([0.0, 3.6, 7.2], abs=0.1)
    windows = result.stdout.split("windows (ns): ")[1].replace(",", " ").split()
    assert [float(windows[i]) for i in (2, 4, 6, 8)] == pytest.approx([5.0, 30.0, 30.0, 40.0], abs=0.1)


def test_no_lock_fails(tmp_path):
    write_run(tmp_path, ring_ma=[1.0, 1.0, 1.0], repl_ma=[1.0, 1.0, 1.0], lock_at=90e-9)
    result = table(tmp_path)
    assert result.returncode != 0
    assert "never rises" in result.stderr


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, ring_ma=[1.0, 1.0, 1.0], repl_ma=[1.0, 1.0, 1.0], drop="i(vdd)")
    result = table(tmp_path)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = table(tmp_path)
    assert result.returncode != 0
