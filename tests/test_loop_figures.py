import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, HERE)
import loop_figures  # noqa: E402
from test_edges import PERIOD, PS, VDD, clock, interleave, reference_edges, sample_grid, write_wrdata  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "bench", "loop_figures.py")
CYCLES = 12
NAMES = ["v(ckref)", "v(ckdll)", "v(lock)", "i(vvdd)", "v(vdd)"]


# SYNTHETIC CLOSED-LOOP RUN

def loop_run(path, lock_cycle=5, rise_offset=12, fall_offset=-25, lock=True, late=None, runt=False,
             dead_output=False, single=True, header=True, lock_early=False):
    """A 200 MHz, 45% run: enable after the second reference edge, CYCLES cycles, then bypass."""
    rises, falls = reference_edges(CYCLES + 4)
    enable = rises[1] + 0.3e-9
    stop_time = rises[1 + CYCLES] + 2 * PERIOD
    t = sample_grid(stop_time, seed=7, fine=4e-12, coarse=12e-12)
    index = np.arange(rises.size)

    # Aligned from the cycle before the lock flag, 200 ps late in bypass after the window
    settled = index >= lock_cycle
    bypass = index > 1 + CYCLES
    out_rise = rises + np.where(bypass, 200, np.where(settled, rise_offset, 300)) * PS
    out_fall = falls + np.where(bypass, 200, np.where(settled, fall_offset, -300)) * PS
    if late is not None:
        out_fall[lock_cycle + 4] += late * PS
    out_edges = interleave(out_rise, out_fall)
    if runt:
        out_edges = np.sort(np.concatenate((out_edges, [rises[-2] + 3.6e-9, rises[-2] + 3.9e-9])))
    if dead_output:
        out_edges = out_edges[out_edges < rises[CYCLES - 4]]
    ckdll = clock(t, out_edges)

    lock_edges = [rises[lock_cycle + 1] - 0.1e-9] if lock else []
    if lock_early:
        lock_edges = [rises[0] + 1e-9]
    lock_wave = clock(t, lock_edges, ramp=100e-12)

    # -4 mA in the first half of every period and -1 mA in the second, so 2.5 mA on average
    phase = np.mod(t - rises[0], PERIOD)
    current = np.where(phase < PERIOD / 2, -4e-3, -1e-3)

    columns = [clock(t, interleave(rises, falls)), ckdll, lock_wave, current, np.full(t.shape, VDD)]
    write_wrdata(path, t, columns, NAMES if header else None, single)
    return float(enable)


def loop_argv(path, enable, *extra, cycles=CYCLES):
    argv = [str(path), "--enable-time", repr(float(enable)), "--cycles", str(cycles),
            "--ckref", "v(ckref)", "--ckdll", "v(ckdll)", "--lock", "v(lock)", "--current", "i(vvdd)"]
    argv += list(extra) if any(a.startswith("--vdd") for a in extra) else ["--vdd", "1.8"] + list(extra)
    return argv


def measure(capsys, argv):
    code = loop_figures.main(argv)
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, captured.err


# FIGURES

def test_locked_run(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    code, values, error = measure(capsys, loop_argv(path, enable))
    assert code == 0, error
    assert values == {"lock_cycles": 5, "phase_error_ps": pytest.approx(25, abs=0.05),
                      "runt_pulses": 0, "power_mw": pytest.approx(4.5, rel=5e-3)}


@pytest.mark.parametrize("lock_cycle", [3, 7])
def test_lock_cycle_counted(tmp_path, capsys, lock_cycle):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, lock_cycle=lock_cycle)
    code, values, _ = measure(capsys, loop_argv(path, enable))
    assert code == 0 and values["lock_cycles"] == lock_cycle


@pytest.mark.parametrize("rise_offset, fall_offset, expected", [(-33, 8, 33), (8, 33, 33), (5, -3, 5)])
def test_phase_error_worst_half(tmp_path, capsys, rise_offset, fall_offset, expected):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, rise_offset=rise_offset, fall_offset=fall_offset)
    code, values, _ = measure(capsys, loop_argv(path, enable))
    assert code == 0
    assert values["phase_error_ps"] == pytest.approx(expected, abs=0.05)


def test_never_locks(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, lock=False)
    code, values, _ = measure(capsys, loop_argv(path, enable))
    assert code == 0 and values["lock_cycles"] == CYCLES + 1


def test_edge_outside_tolerance_after_lock(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, late=70)
    code, values, _ = measure(capsys, loop_argv(path, enable))
    assert code == 0 and values["lock_cycles"] == CYCLES + 1


def test_runt_in_bypass_counted(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, runt=True)
    code, values, _ = measure(capsys, loop_argv(path, enable))
    assert code == 0 and values["runt_pulses"] == 1
    assert values["lock_cycles"] == 5


def test_vdd_column_and_power_window(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    code, values, _ = measure(capsys, loop_argv(path, enable, "--vdd-column", "v(vdd)", "--power-cycles", "2", "3"))
    assert code == 0 and values["power_mw"] == pytest.approx(4.5, rel=5e-3)


@pytest.mark.parametrize("single, header", [(False, True), (False, False), (True, False)])
def test_layouts_give_same_figures(tmp_path, capsys, single, header):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, single=single, header=header)
    extra = [] if header else ["--names", ",".join(NAMES)]
    code, values, _ = measure(capsys, loop_argv(path, enable, *extra))
    assert code == 0
    assert values["lock_cycles"] == 5 and values["phase_error_ps"] == pytest.approx(25, abs=0.05)


def test_step_figures(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    argv = loop_argv(path, enable, "--figures", "relock_cycles,settled_delay_ps", "--disturb-time", repr(enable))
    code, values, error = measure(capsys, argv)
    assert code == 0, error
    # Edges from the disturbance: f1 r2 f2 r3 f3 r4 f4 late, and r5 starts the run 3.55 periods after f1.
    assert values["relock_cycles"] == 4
    # Rising reference to falling output 2250 - 25 ps, falling to rising 2750 + 12 ps
    assert values["settled_delay_ps"] == pytest.approx((2225 + 2762) / 2, abs=0.05)


def test_step_figures_never_relock(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, lock_cycle=CYCLES + 2)
    argv = loop_argv(path, enable, "--figures", "relock_cycles", "--disturb-time", repr(enable))
    code, values, _ = measure(capsys, argv)
    # e12 is r13, 11.55 periods after f1.
    assert code == 0 and values["relock_cycles"] == 13


def test_figure_without_its_vector_is_refused(tmp_path):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    argv = loop_argv(path, enable)
    del argv[argv.index("--lock"):argv.index("--lock") + 2]
    with pytest.raises(SystemExit):
        loop_figures.main(argv)
    with pytest.raises(SystemExit):
        loop_figures.main(loop_argv(path, enable, "--figures", "relock_cycles"))
    with pytest.raises(SystemExit):
        loop_figures.main(loop_argv(path, enable, "--figures", "lock_time"))


def test_command_line(tmp_path):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    result = subprocess.run([sys.executable, SCRIPT] + loop_argv(path, enable),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "lock_cycles = 5"
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["lock_cycles", "phase_error_ps", "runt_pulses", "power_mw"]


def test_ngspice_run(tmp_path):
    deck = os.path.join(HERE, "cases", "loop_probe.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    argv = [sys.executable, SCRIPT, str(tmp_path / "loop.txt"), "--enable-time", "6.3e-9", "--cycles", "12",
            "--names", "v(ckref),v(ckdll),v(lock),i(vvdd)", "--ckref", "1", "--ckdll", "2", "--lock", "v(lock)",
            "--current", "i(vvdd)", "--vdd", "1.8"]
    result = subprocess.run(argv, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["lock_cycles", "=", "4", "phase_error_ps", "=", "12.000",
                                     "runt_pulses", "=", "0", "power_mw", "=", "1.8000"]


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    code, values, error = measure(capsys, loop_argv(tmp_path / "absent.txt", 1e-9))
    assert code != 0 and values == {} and "no such file" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    lines = path.read_text().splitlines()
    lines[400] = lines[400][:30]
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = measure(capsys, loop_argv(path, enable))
    assert code != 0 and values == {}


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    argv = loop_argv(path, enable)
    argv[argv.index("v(lock)")] = "v(locked)"
    code, values, _ = measure(capsys, argv)
    assert code != 0 and values == {}


def test_run_shorter_than_cycles_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    code, values, _ = measure(capsys, loop_argv(path, enable, cycles=CYCLES + 4))
    assert code != 0 and values == {}


def test_dead_output_fails_phase_error(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, dead_output=True)
    code, values, error = measure(capsys, loop_argv(path, enable))
    assert code != 0
    assert "phase_error_ps" not in values and "phase_error_ps" in error
    assert values["lock_cycles"] == CYCLES + 1


def test_lock_high_at_enable_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, lock_early=True)
    code, values, error = measure(capsys, loop_argv(path, enable))
    assert code != 0 and "lock_cycles" not in values and "already asserted" in error


def test_enable_outside_data_fails(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    loop_run(path)
    code, values, _ = measure(capsys, loop_argv(path, 1e-6))
    assert code != 0 and values == {}


def test_wrong_current_sign_fails_power(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    code, values, error = measure(capsys, loop_argv(path, enable, "--current-sign", "1"))
    assert code != 0 and "power_mw" not in values and "power_mw" in error


# The late falling edge counts with one eighth of its 70 ps in the mean of eight cycles
@pytest.mark.parametrize("phase_cycles, expected", [("8", 16.25), ("2", 25)])
def test_phase_cycles_window(tmp_path, capsys, phase_cycles, expected):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, late=70)
    code, values, _ = measure(capsys, loop_argv(path, enable, "--phase-cycles", phase_cycles,
                                                "--figures", "phase_error_ps"))
    assert code == 0 and values["phase_error_ps"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("phase_cycles", ["0", "13"])
def test_phase_cycles_outside_window_fail(tmp_path, capsys, phase_cycles):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    code, values, error = measure(capsys, loop_argv(path, enable, "--phase-cycles", phase_cycles,
                                                    "--figures", "phase_error_ps"))
    assert code == 1 and "phase_error_ps" not in values and "phase cycles" in error


def test_figures_separated_by_blanks(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    code, values, error = measure(capsys, loop_argv(path, enable, "--figures", "phase_error_ps", "runt_pulses,power_mw"))
    assert code == 0, error
    assert list(values) == ["phase_error_ps", "runt_pulses", "power_mw"]


def test_unknown_figure_among_blanks_fails(tmp_path):
    path = tmp_path / "loop.txt"
    enable = loop_run(path)
    with pytest.raises(SystemExit):
        loop_figures.parse_arguments(loop_argv(path, enable, "--figures", "phase_error_ps", "phase_errror_ps"))
