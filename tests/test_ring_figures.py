import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import ring_figures  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "bench", "ring_figures.py")
NS = 1e-9
PS = 1e-12
VDD = 1.8
STEP = 5 * PS
EDGE = 20 * PS


def level(events, when):
    """A logic wave from (time, value) steps with 20 ps ramps, starting low."""
    value = 0.0
    for at, target in events:
        if when >= at + EDGE:
            value = target
        elif when > at:
            value = value + (target - value) * (when - at) / EDGE
            break
        else:
            break
    return value * VDD


def pulses(rises, width):
    steps = []
    for rise in rises:
        steps += [(rise, 1.0), (rise + width, 0.0)]
    return steps


def waves_text(windows, end, header=None, nodes=None):
    """A wrdata file for windows of (open, close, n0 rises, registered count) or (..., taps), in ns.

    posclk rises 1 ns after each close, capclk 50 ps after it, and the count register takes its
    value 0.5 ns after it. The taps read 101 (c = 3) unless given. nodes gives n1 and n2 as
    (time, level) steps; they stay low otherwise.
    """
    gate, n0, posclk, capclk = [], [], [], []
    n1, n2 = ([(at * NS, value) for at, value in steps] for steps in (nodes or ([], [])))
    follow = nodes is None  # n1 follows every n0 pulse 50 ps later, inverted
    if follow:
        n1 = [(0.0, 1.0)]
    bits = [[] for _ in range(8)]
    gate.append((0.0, 1.0))
    for start, close, rises, count, *taps in windows:
        word = count + ((taps[0] if taps else 5) << 5)
        gate += [(start * NS, 0.0), (close * NS, 1.0)]
        capclk += [((start + 0.05) * NS, 0.0), ((close + 0.05) * NS, 1.0)]
        n0 += pulses([rise * NS for rise in rises], 0.25 * NS)
        if follow:
            n1 += [step for rise in rises for step in (((rise + 0.05) * NS, 0.0), ((rise + 0.3) * NS, 1.0))]
        posclk += [((close + 1.0) * NS, 1.0), ((close + 1.3) * NS, 0.0)]
        for bit in range(8):
            bits[bit].append(((close + 0.5) * NS, float((word >> bit) & 1)))
    bits = bits[:5] + bits[5:][::-1]
    lines = [" ".join(header or ring_figures.COLUMNS)]
    steps = int(end * NS / STEP)
    for index in range(steps + 1):
        when = index * STEP
        row = [when, VDD, level(gate, when), level(n0, when), level(posclk, when)]
        row += [level(bit, when) for bit in bits]
        row += [level(n1, when), level(n2, when), level(capclk, when), 0.0]
        lines.append(" ".join(f"{value:.6e}" for value in row))
    return "\n".join(lines) + "\n"


def run(windows, tags, end=12.0):
    return ring_figures.check_counts(ring_figures.read_waves(waves_text(windows, end)), tags)


# KNOWN ANSWERS
def test_right_count_passes():
    results, figures = run([(1.0, 4.0, [1.2, 1.8, 2.4, 3.0], 4)], ["a"], end=6.0)
    assert figures["count_errors"] == 0
    assert results[0]["ring"] == 4
    assert results[0]["registered"] == 4


def test_count_read_beyond_the_ring_fails():
    # the carry bubble: 12 registered where the ring made 8
    rises = [1.2 + 0.3 * n for n in range(8)]
    results, figures = run([(1.0, 3.6, rises, 12)], ["w"], end=6.0)
    assert results[0]["ring"] == 8
    assert figures["count_errors"] == 1
    assert figures["wrap_windows"] == 1
    assert figures["wrap_lead_min_ps"] == pytest.approx(0.3 * NS / PS + 0.0, abs=2)


def test_edge_in_flight_reads_either_way():
    rises = [1.2, 1.8, 2.4, 3.99]
    assert run([(1.0, 4.0, rises, 3)], ["a"], end=6.0)[1]["count_errors"] == 0
    assert run([(1.0, 4.0, rises, 4)], ["a"], end=6.0)[1]["count_errors"] == 0
    assert run([(1.0, 4.0, rises, 5)], ["a"], end=6.0)[1]["count_errors"] == 1


def test_edge_well_before_the_close_must_count():
    rises = [1.2, 1.8, 2.4, 3.9]
    assert run([(1.0, 4.0, rises, 3)], ["a"], end=6.0)[1]["count_errors"] == 1


def test_parity_states_take_a_count_one_off():
    # taps 110 and 100 accept one fewer, 010 one more, 101 neither
    rises = [1.2, 1.8, 2.4, 3.9]
    for taps, count, errors in [(6, 3, 0), (4, 3, 0), (2, 3, 1), (5, 3, 1),
                                (2, 5, 0), (6, 5, 1), (4, 4, 0), (2, 4, 0)]:
        results, figures = run([(1.0, 4.0, rises, count, taps)], ["a"], end=6.0)
        assert results[0]["taps"] == taps
        assert figures["count_errors"] == errors, (taps, count)


def test_carry_bubble_is_never_taken_for_parity():
    rises = [1.2 + 0.3 * n for n in range(8)]
    for taps in (6, 4, 2):
        assert run([(1.0, 3.6, rises, 12, taps)], ["w"], end=6.0)[1]["count_errors"] == 1
        assert run([(1.0, 3.6, rises, 4, taps)], ["w"], end=6.0)[1]["count_errors"] == 1


def test_unchecked_windows_are_skipped():
    windows = [(1.0, 3.0, [1.2, 1.8], 7), (5.0, 7.0, [5.2, 5.8], 2)]
    results, figures = run(windows, ["start", "b"])
    assert [result["index"] for result in results] == [1]
    assert figures == {"count_errors": 0, "count_windows": 1, "wrap_windows": 0, "cut_short_rises": 0}


def test_wrap_lead_picks_least_and_greatest_in_both_orders():
    # last edge 100 ps and 600 ps before the close, first near then far, then the other way
    def window(start, lead):
        return (start, start + 2.0, [start + 0.2 + 0.2 * n for n in range(3)] + [start + 2.0 - lead], 4)
    for first, second in ((0.1, 0.6), (0.6, 0.1)):
        _, figures = run([window(1.0, first), window(5.0, second)], ["w", "w"])
        assert figures["count_errors"] == 0
        assert figures["wrap_windows"] == 2
        assert figures["wrap_lead_min_ps"] == pytest.approx(100, abs=2)
        assert figures["wrap_lead_max_ps"] == pytest.approx(600, abs=2)


def test_worst_lead_order():
    results = [dict(lead=300 * PS, ring=8), dict(lead=100 * PS, ring=4), dict(lead=50 * PS, ring=5)]
    for ordered in (results, results[::-1]):
        assert ring_figures.worst_lead(ordered, min) == pytest.approx(100 * PS)
        assert ring_figures.worst_lead(ordered, max) == pytest.approx(300 * PS)


# MISSING OR GARBLED INPUT
def test_count_between_levels_is_an_error():
    text = waves_text([(1.0, 4.0, [1.2, 1.8, 2.4, 3.0], 4)], 6.0)
    waves = ring_figures.read_waves(text)
    waves["v(count2)"] = [0.9 for _ in waves["time"]]
    results, figures = ring_figures.check_counts(waves, ["a"])
    assert results[0]["registered"] is None
    assert figures["count_errors"] == 1


def test_taps_between_levels_are_an_error():
    waves = ring_figures.read_waves(waves_text([(1.0, 4.0, [1.2, 1.8, 2.4, 3.9], 4, 6)], 6.0))
    waves["v(taps1)"] = [0.9 for _ in waves["time"]]
    results, figures = ring_figures.check_counts(waves, ["a"])
    assert results[0]["taps"] is None
    assert figures["count_errors"] == 1


def test_no_posclk_is_an_error():
    waves = ring_figures.read_waves(waves_text([(1.0, 4.0, [1.2, 1.8], 2)], 6.0))
    waves["v(posclk)"] = [0.0 for _ in waves["time"]]
    assert ring_figures.check_counts(waves, ["a"])[1]["count_errors"] == 1


def test_window_count_must_match_the_deck():
    waves = ring_figures.read_waves(waves_text([(1.0, 4.0, [1.2, 1.8], 2)], 6.0))
    with pytest.raises(ring_figures.MeasurementError):
        ring_figures.check_counts(waves, ["a", "a"])


def test_wrong_header_fails():
    text = waves_text([(1.0, 4.0, [1.2], 1)], 6.0, header=ring_figures.COLUMNS[:-1] + ["v(count5)"])
    with pytest.raises(ring_figures.MeasurementError):
        ring_figures.read_waves(text)


def test_garbled_row_fails():
    text = waves_text([(1.0, 4.0, [1.2], 1)], 6.0).splitlines()
    text[50] = text[50].replace("e", "x", 1)
    with pytest.raises(ring_figures.MeasurementError):
        ring_figures.read_waves("\n".join(text))


def test_short_row_fails():
    text = waves_text([(1.0, 4.0, [1.2], 1)], 6.0).splitlines()
    text[50] = " ".join(text[50].split()[:-1])
    with pytest.raises(ring_figures.MeasurementError):
        ring_figures.read_waves("\n".join(text))


def test_empty_file_fails():
    with pytest.raises(ring_figures.MeasurementError):
        ring_figures.read_waves("")


def test_missing_file_exits_non_zero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "ring_wave.txt" in done.stderr


def test_unknown_argument_exits_non_zero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT, "--steps", "36"], env=env, capture_output=True, text=True)
    assert done.returncode != 0


def test_no_folder_exits_non_zero():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0


# TAP CHECK
def taps_run(taps, tags=("l",), nodes=None):
    windows = [(1.0 + 5.0 * n, 4.0 + 5.0 * n, [1.2 + 5.0 * n], 1, code) for n, code in enumerate(taps)]
    waves = ring_figures.read_waves(waves_text(windows, 5.0 * len(taps) + 2.0, nodes=nodes))
    return ring_figures.check_taps(waves, list(tags))


def test_every_ring_state_passes_the_tap_check():
    states = [6, 4, 5, 1, 3, 2]
    results, figures = taps_run(states, ["l"] * 6)
    assert [result["taps"] for result in results] == states
    assert figures["tap_errors"] == 0
    assert figures["tap_windows"] == 6


def test_bubbles_fail_the_tap_check():
    for code in (0, 7):
        results, figures = taps_run([5, code], ["p", "p"])
        assert [result["error"] for result in results] == [False, True]
        assert figures["tap_errors"] == 1


def test_bubble_fails_in_a_window_outside_the_count_check():
    assert taps_run([7], ["start"])[1]["tap_errors"] == 1
    assert taps_run([7], ["d"])[1] == {"tap_errors": 0, "tap_windows": 0}


def test_unreadable_taps_fail_the_tap_check():
    waves = ring_figures.read_waves(waves_text([(1.0, 4.0, [1.2], 1, 5)], 6.0))
    waves["v(taps0)"] = [0.9 for _ in waves["time"]]
    results, figures = ring_figures.check_taps(waves, ["l"])
    assert results[0]["taps"] is None
    assert figures["tap_errors"] == 1


def test_no_posclk_fails_the_tap_check():
    waves = ring_figures.read_waves(waves_text([(1.0, 4.0, [1.2], 1, 5)], 6.0))
    waves["v(posclk)"] = [0.0 for _ in waves["time"]]
    assert ring_figures.check_taps(waves, ["l"])[1]["tap_errors"] == 1


def test_capture_split_follows_capclk():
    # n1 falls 100 ps before the close and n2 rises 100 ps after it: taps 100 (n0 high from its
    # pulse at 3.9 ns) took the n1 fall and missed the n2 rise, around capclk at +50 ps
    nodes = ([(0.5, 1.0), (3.9, 0.0)], [(4.1, 1.0)])
    windows = [(1.0, 4.0, [3.85], 1, 4)]
    waves = ring_figures.read_waves(waves_text(windows, 6.0, nodes=nodes))
    results, _ = ring_figures.check_taps(waves, ["l"])
    listed = {(node, rising): took for node, _, rising, took in results[0]["transitions"]}
    assert listed[(1, False)] is True
    assert listed[(2, True)] is False
    assert results[0]["sample"] == pytest.approx(50 * PS, abs=5 * PS)


# CUT-SHORT RISES
def test_rise_that_n1_never_follows_is_not_a_ring_step():
    # the last n0 rise, 60 ps before the close, is pulled down before n1 falls: A holds 3
    nodes = ([(0.0, 1.0), (1.25, 0.0), (1.5, 1.0), (1.85, 0.0), (2.1, 1.0), (2.45, 0.0), (2.7, 1.0)], [])
    windows = [(1.0, 4.0, [1.2, 1.8, 2.4, 3.94], 3, 2)]
    waves = ring_figures.read_waves(waves_text(windows, 6.0, nodes=nodes))
    results, figures = ring_figures.check_counts(waves, ["w"])
    assert results[0]["ring"] == 3
    assert figures["cut_short_rises"] == 1
    assert figures["count_errors"] == 0


def test_rise_that_n1_follows_counts_after_the_close():
    # n1 falls 10 ps after the close: the rise 60 ps before it is a step, and A = 3 is one short
    nodes = ([(0.0, 1.0), (1.25, 0.0), (1.5, 1.0), (1.85, 0.0), (2.1, 1.0), (2.45, 0.0), (2.7, 1.0),
              (4.0, 0.0)], [])
    windows = [(1.0, 4.0, [1.2, 1.8, 2.4, 3.94], 3, 5)]
    waves = ring_figures.read_waves(waves_text(windows, 6.0, nodes=nodes))
    results, figures = ring_figures.check_counts(waves, ["w"])
    assert results[0]["ring"] == 4
    assert figures["cut_short_rises"] == 0
    assert figures["count_errors"] == 1
