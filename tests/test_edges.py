import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import edges  # noqa: E402

VDD = 1.8
LEVEL = VDD / 2
PERIOD = 5e-9
RAMP = 50e-12
PS = 1e-12


# SYNTHETIC WAVEFORMS

def sample_grid(stop, seed=1, fine=2e-12, coarse=10e-12):
    """Uneven time steps like a transient's, with every ramp sampled at least five times."""
    random = np.random.default_rng(seed)
    steps = random.uniform(fine, coarse, size=int(stop / fine) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, edge_times, start_high=False, ramp=RAMP, high=VDD, low=0.0):
    """Trapezoid that toggles at each edge time, the level crossed at the edge time."""
    level = high if start_high else low
    corners_t, corners_v = [t[0]], [level]
    for time in sorted(edge_times):
        new = low if level == high else high
        corners_t += [time - ramp / 2, time + ramp / 2]
        corners_v += [level, new]
        level = new
    corners_t.append(t[-1] + 1.0)
    corners_v.append(level)
    return np.interp(t, corners_t, corners_v)


def reference_edges(cycles, duty=0.45, first=1e-9, period=PERIOD):
    rises = first + period * np.arange(cycles)
    return rises, rises + duty * period


def interleave(rises, falls):
    return np.sort(np.concatenate((rises, falls)))


def write_wrdata(path, t, columns, names=None, single=False):
    """Write columns the way ngspice's wrdata does."""
    with open(path, "w") as handle:
        if names:
            heads = ["time"] + names if single else [x for name in names for x in ("time", name)]
            handle.write("".join(f" {head:<15}" for head in heads) + " \n")
        data = [t] + list(columns) if single else [x for c in columns for x in (t, c)]
        np.savetxt(handle, np.column_stack(data), fmt=" % .8e", delimiter="", newline=" \n")


# WRDATA INPUT

def test_all_layouts_read_alike(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    columns = [np.sin(t * 1e9), np.cos(t * 1e9), t * 1e6 + 3]
    names = ["v(ckref)", "v(ckdll)", "i(vvdd)"]
    reads = []
    for single in (False, True):
        for header in (None, names):
            path = tmp_path / f"w{single}{bool(header)}.txt"
            write_wrdata(path, t, columns, header, single)
            reads.append(edges.read_wrdata(path, names=None if header else names))
    # Three single-scale vectors give four columns, which must not pass for two pairs.
    assert [w.layout for w in reads] == ["pairs", "pairs", "single", "single"]
    for waves in reads:
        assert np.allclose(waves.time, t, rtol=0, atol=1e-20)
        for name, column in zip(names, columns):
            assert np.allclose(waves.column(name), column, rtol=1e-8)
        assert np.allclose(waves.column("3"), columns[2], rtol=1e-8)


def test_ngspice_wrdata_known_edges(tmp_path):
    deck = os.path.join(HERE, "cases", "wrdata_probe.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    for name in ("pairs", "single", "single_named", "pairs_named"):
        named = "named" in name
        waves = edges.read_wrdata(tmp_path / f"{name}.txt", names=None if named else ["v(ref)", "v(out)", "i(vsup)"])
        assert waves.layout == name.split("_")[0]
        t = waves.time
        ref = edges.crossings(t, waves.column("v(ref)"), LEVEL, "rise")
        out = edges.crossings(t, waves.column("v(out)"), LEVEL, "rise")
        _, _, delay = edges.pair_edges(ref, out, 0.5e-9)
        assert np.allclose(delay, 123 * PS, atol=0.5 * PS)
        # 1.8 V across 1 kohm
        assert edges.power_mw(t, waves.column("i(vsup)"), VDD, 1e-9, 11e-9) == pytest.approx(3.24, rel=1e-6)


GARBLED = {
    "empty": "",
    "blank_lines_only": "\n\n",
    "header_only": " time v(a) \n",
    "word_in_data": " 0.0 1.0\n 1e-9 one\n",
    "short_row": " 0.0 1.0 0.0 2.0\n 1e-9 1.0 1e-9\n",
    "mixed_header": " time 1.0\n 0.0 1.0\n",
    "time_backwards": " 0.0 1.0\n 2e-9 1.0\n 1e-9 1.0\n",
    "time_still": " 1e-9 1.0\n 1e-9 2.0\n",
    "pairs_disagree": " time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1e-9 1.0 2e-9 2.0\n",
    "blank_inside": " 0.0 1.0\n\n 1e-9 1.0\n",
    "not_a_number": " 0.0 nan\n 1e-9 1.0\n",
    "one_row": " 0.0 1.0\n",
    "one_column": " 0.0\n 1e-9\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, case):
    path = tmp_path / "wave.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(path).column("1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_and_wrong_names_fail(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, np.linspace(0, 1e-9, 5), [np.zeros(5), np.ones(5)], ["v(a)", "v(b)"])
    waves = edges.read_wrdata(path)
    with pytest.raises(edges.WaveformError):
        waves.column("v(c)")
    with pytest.raises(edges.WaveformError):
        waves.column("3")
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(path, names=["v(a)"])
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(path, names=["v(b)", "v(a)"])


# CROSSINGS, PAIRS AND DUTY

def test_crossings_rise_and_fall_not_swapped():
    rises, falls = reference_edges(6, duty=0.45)
    t = sample_grid(32e-9)
    v = clock(t, interleave(rises, falls))
    assert np.allclose(edges.crossings(t, v, LEVEL, "rise"), rises, atol=0.1 * PS)
    assert np.allclose(edges.crossings(t, v, LEVEL, "fall"), falls, atol=0.1 * PS)
    with pytest.raises(ValueError):
        edges.crossings(t, v, LEVEL, "up")


def test_crossings_ignore_ringing_inside_band():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(t < 1e-9, 0.0, VDD)
    ringing = (t > 1.9e-9) & (t < 2.1e-9)
    v = np.where(ringing, LEVEL + 0.05 * np.sin(2 * np.pi * (t - 1.9e-9) / 40e-12), v)
    v[(t >= 2.1e-9) & (t < 2.2e-9)] = LEVEL - 0.05
    v[t >= 2.2e-9] = 0.0
    rises = edges.crossings(t, v, LEVEL, "rise")
    falls = edges.crossings(t, v, LEVEL, "fall")
    assert rises.size == 1 and falls.size == 1
    assert rises[0] == pytest.approx(1e-9 - 0.5e-12, abs=1 * PS)
    # The fall is timed at the last pass through the level, the ringing's last zero crossing downwards.
    assert falls[0] == pytest.approx(2.08e-9, abs=1.5 * PS)


def test_pair_edges_known_delay_and_sign():
    ref = np.array([1e-9, 6e-9, 11e-9])
    _, out, delay = edges.pair_edges(ref, ref + 123 * PS, 1e-9)
    assert np.allclose(delay, 123 * PS, atol=1e-3 * PS)
    assert np.allclose(out, ref + 123 * PS)
    _, _, delay = edges.pair_edges(ref, ref - 30 * PS, 1e-9)
    assert np.allclose(delay, -30 * PS, atol=1e-3 * PS)


def test_pair_edges_nearest_and_window():
    ref = np.array([1e-9, 6e-9])
    out = np.array([1e-9 - 20 * PS, 1e-9 + 35 * PS, 6e-9 + 900 * PS])
    _, _, delay = edges.pair_edges(ref, out, 100 * PS)
    assert delay[0] == pytest.approx(-20 * PS)
    assert np.isnan(delay[1])
    out = np.array([1e-9 + 35 * PS, 1e-9 - 20 * PS])
    _, _, delay = edges.pair_edges(ref[:1], out, 100 * PS)
    assert delay[0] == pytest.approx(-20 * PS)
    _, _, delay = edges.pair_edges(ref[:1], out, (0.0, 100 * PS))
    assert delay[0] == pytest.approx(35 * PS)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_cycle_per_cycle(duty):
    rises, falls = reference_edges(6, duty=duty)
    t = sample_grid(32e-9)
    starts, duties = edges.duty_cycle(t, clock(t, interleave(rises, falls)), LEVEL)
    assert np.allclose(starts, rises[:-1], atol=0.1 * PS)
    assert np.allclose(duties, duty, atol=1e-4)


# FIGURES

@pytest.mark.parametrize("rise_offset, fall_offset, expected", [
    (12, -25, 25),
    (-30, 10, 30),
    (30, 10, 30),
    (10, 30, 30),
])
def test_phase_error_picks_worst_magnitude(rise_offset, fall_offset, expected):
    rises, falls = reference_edges(12)
    result = edges.phase_error_ps(rises, falls, rises + rise_offset * PS, falls + fall_offset * PS,
                                  rises[3] - 1e-12, rises[11])
    assert result == pytest.approx(expected, abs=1e-6)


def test_phase_error_uses_mean_over_window():
    rises, falls = reference_edges(12)
    offsets = np.where(np.arange(12) < 4, 400, 0) + np.where(np.arange(12) % 2, 10, 30)
    result = edges.phase_error_ps(rises, falls, rises + offsets * PS, falls, rises[3], rises[11])
    assert result == pytest.approx(20, abs=1e-6)


def test_phase_error_missing_edge_fails():
    rises, falls = reference_edges(12)
    with pytest.raises(edges.MeasurementError):
        edges.phase_error_ps(rises, falls, rises[:-1], falls, rises[3], rises[11])


def lock_case(lock_cycle=5, late=None, late_falling=None, lock_drops=False, cycles=12):
    rises, falls = reference_edges(cycles + 2)
    enable = rises[0] + 0.2e-9
    out_rise = rises + np.where(np.arange(rises.size) < lock_cycle - 1, 300, 12) * PS
    out_fall = falls + np.where(np.arange(falls.size) < lock_cycle - 1, -300, -25) * PS
    if late is not None:
        out_rise[lock_cycle + 3] = rises[lock_cycle + 3] + late * PS
    if late_falling is not None:
        out_fall[lock_cycle + 3] = falls[lock_cycle + 3] + late_falling * PS
    lock_rise = [rises[lock_cycle] - 0.3e-9]
    lock_fall = [rises[lock_cycle + 4]] if lock_drops else []
    return edges.lock_cycles(rises, falls, out_rise, out_fall, lock_rise, lock_fall, enable, cycles)


def test_lock_cycles_counts_from_enable():
    assert lock_case(lock_cycle=5) == 5
    assert lock_case(lock_cycle=3) == 3
    assert lock_case(lock_cycle=10) == 10


def test_lock_cycles_tolerance_both_edges():
    assert lock_case(late=39) == 5
    assert lock_case(late=-39) == 5
    assert lock_case(late=41) == 13
    assert lock_case(late=-41) == 13
    assert lock_case(late_falling=60) == 13


def test_lock_cycles_never_locks_or_drops():
    rises, falls = reference_edges(14)
    assert edges.lock_cycles(rises, falls, rises, falls, [], [], rises[0] + 0.2e-9, 12) == 13
    assert lock_case(lock_drops=True) == 13


def test_lock_cycles_short_run_fails():
    rises, falls = reference_edges(6)
    with pytest.raises(edges.MeasurementError):
        edges.lock_cycles(rises, falls, rises, falls, [rises[2]], [], rises[0] + 0.2e-9, 12)


def runt_trace(out_edges):
    rises, falls = reference_edges(6)
    t = sample_grid(32e-9)
    return t, clock(t, interleave(rises, falls)), clock(t, out_edges)


def test_runt_pulses_clean_clock():
    rises, falls = reference_edges(6)
    t, ref, out = runt_trace(interleave(rises, falls) + 10 * PS)
    assert edges.runt_pulses(t, ref, out, LEVEL) == 0


@pytest.mark.parametrize("width, expected", [(0.3, 1), (0.5, 0)])
def test_runt_pulses_short_phases(width, expected):
    rises, falls = reference_edges(6)
    shorter = 0.45 * PERIOD
    falls[2] = rises[2] + width * shorter
    rises[4] = falls[3] + width * shorter
    t, ref, out = runt_trace(interleave(rises, falls))
    assert edges.runt_pulses(t, ref, out, LEVEL) == 2 * expected


def test_runt_pulses_partial_and_full_swing():
    rises, falls = reference_edges(6)
    t, ref, out = runt_trace(interleave(rises, falls))
    glitch = np.exp(-(((t - (falls[2] + 1e-9)) / 50e-12) ** 2))
    assert edges.runt_pulses(t, ref, out + 0.53 * VDD * glitch, LEVEL) == 1
    assert edges.runt_pulses(t, ref, out + VDD * glitch, LEVEL) == 1
    assert edges.runt_pulses(t, ref, out + 0.3 * VDD * glitch, LEVEL) == 0
    dip = np.exp(-(((t - (rises[3] + 1e-9)) / 50e-12) ** 2))
    assert edges.runt_pulses(t, ref, out - 0.53 * VDD * dip, LEVEL) == 1
    assert edges.runt_pulses(t, ref, out - 0.3 * VDD * dip, LEVEL) == 0


def test_relock_cycles():
    rises, falls = reference_edges(16)
    disturb = rises[4] - 0.1e-9
    index = np.arange(16)
    out_rise = rises + np.where((index >= 4) & (index < 7), 400, 0) * PS
    out_fall = falls + np.where((index >= 4) & (index < 6), 400, 0) * PS
    # Edges from the disturbed one: r4 f4 r5 f5 r6 late, then f6 starts the run 2.45 periods on.
    assert edges.relock_cycles(rises, falls, out_rise, out_fall, disturb) == 3
    out_fall[7] += 100 * PS
    assert edges.relock_cycles(rises, falls, out_rise, out_fall, disturb) == 4


def test_relock_cycles_never():
    rises, falls = reference_edges(16)
    # The last edge, f15, lies 11.45 periods after r4.
    assert edges.relock_cycles(rises, falls, rises + 400 * PS, falls, rises[4] - 0.1e-9) == 13


def test_settled_delay_launches_opposite_edge():
    rises, falls = reference_edges(10, duty=0.45)
    out_fall = falls + 20 * PS
    out_rise = rises + 20 * PS
    result = edges.settled_delay_ps(rises, falls, out_rise, out_fall, rises[-1])
    high, low = 0.45 * PERIOD, 0.55 * PERIOD
    assert result == pytest.approx(((high + low) / 2 + 20 * PS) / PS, abs=1e-3)
    out_fall = falls - 30 * PS
    result = edges.settled_delay_ps(rises, falls, out_rise, out_fall, rises[-1])
    assert result == pytest.approx(((high - 30 * PS) + (low + 20 * PS)) / 2 / PS, abs=1e-3)


def test_power_is_time_weighted():
    # Dense steps where the current is high would bias a plain sample mean towards it.
    t = np.concatenate((np.linspace(0, 5e-9, 5001), [5.000001e-9], np.linspace(5.5e-9, 10e-9, 10)))
    current = np.where(t <= 5e-9, -4e-3, -1e-3)
    assert float(np.mean(-VDD * current)) * 1e3 > 6.5
    assert edges.power_mw(t, current, VDD, 0.0, 10e-9) == pytest.approx(VDD * 2.5, rel=1e-3)
    assert edges.power_mw(t, current, VDD, 0.0, 5e-9) == pytest.approx(VDD * 4, rel=1e-6)
    assert edges.power_mw(t, current, np.full(t.shape, 1.71), 6e-9, 10e-9) == pytest.approx(1.71, rel=1e-6)


def test_power_wrong_sign_or_window_fails():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.shape, -2e-3)
    with pytest.raises(edges.MeasurementError):
        edges.power_mw(t, -current, VDD, 0.0, 10e-9)
    with pytest.raises(edges.MeasurementError):
        edges.power_mw(t, current, VDD, 0.0, 11e-9)
    with pytest.raises(edges.MeasurementError):
        edges.power_mw(t, current, VDD, 5e-9, 5e-9)
