#!/usr/bin/env python3
"""Count check of the ring bench: every registered count against the ring's own n0 rising edges."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring_deck  # noqa: E402

WAVE_FILE = "ring_wave.txt"
COLUMNS = ["time", "v(vdd)", "v(gate)", "v(xhalf.n0)", "v(posclk)",
           "v(count0)", "v(count1)", "v(count2)", "v(count3)", "v(count4)",
           "v(taps0)", "v(taps1)", "v(taps2)", "v(xhalf.n1)", "v(xhalf.n2)", "v(xhalf.capclk)",
           "v(parity)"]
NODES = ["v(xhalf.n0)", "v(xhalf.n1)", "v(xhalf.n2)"]
# An n0 rise whose mid-supply crossing lies this close to the gate's is in flight at the close,
# and a count with or without it is the ring's own.
IN_FLIGHT = 30e-12
# The core logic takes B's parity in place of A's lowest bit when the taps read (n0, n1, n2) as
# 110 or 100 (c = 1, 2), where A may still miss the last n0 rise, and as 010 (c = 6), where A may
# already hold the next one. A count one off in that direction gives the same position.
PARITY_LOW = {6, 4}
PARITY_HIGH = {2}
LOW, HIGH = 0.2, 0.8  # fractions of the supply that read as a clean 0 or 1
CHECKED = {"a", "sp", "sm", "b", "c", "g", "h", "e", "w", "l", "p"}  # windows in range after a full clear
# At 1.2 GHz posclk comes after the next close, so no instant reads those windows' own taps.
TAPS_UNREAD = {"d"}
BUBBLES = {0, 7}  # 000 and 111, states that a three-stage ring never holds
# Ring transitions within this span of the close are listed with the capture that took or missed them.
NEAR_CLOSE = 300e-12


class MeasurementError(Exception):
    """The waveform needed for the count check is missing or cannot be read."""


def read_waves(text):
    """Columns of the bench's wrdata file by name, checked for a full header and numeric rows."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError("the waveform file is empty")
    names = lines[0].split()
    if names != COLUMNS:
        raise MeasurementError(f"the waveform header reads {names}, expected {COLUMNS}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"line {number} does not read as numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasurementError("the waveform holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasurementError("the time column does not rise")
    return dict(zip(names, columns))


def crossings(times, values, supply, rising):
    """Times where values cross half the supply, rising or falling, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before = values[index - 1] - supply[index - 1] / 2
        after = values[index] - supply[index] / 2
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    """Linear interpolation of values at time when, which must lie inside the waveform."""
    if not times[0] <= when <= times[-1]:
        raise MeasurementError(f"time {when:.4e} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = (when - times[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def gate_windows(waves):
    """(open, close) of every window at the ring half's gate pin: gate falling, then rising."""
    times, supply = waves["time"], waves["v(vdd)"]
    opens = crossings(times, waves["v(gate)"], supply, rising=False)
    closes = crossings(times, waves["v(gate)"], supply, rising=True)
    windows = []
    for start in opens:
        end = next((close for close in closes if close > start), None)
        if end is None:
            raise MeasurementError(f"the window opened at {start * 1e9:.3f} ns never closes")
        windows.append((start, end))
    return windows


def read_word(waves, names, when):
    """Logic levels of names at time when as a binary word, first name lowest, or None where a
    level lies between its clean values."""
    times = waves["time"]
    supply = value_at(times, waves["v(vdd)"], when)
    word = 0
    for bit, name in enumerate(names):
        level = value_at(times, waves[name], when) / supply
        if LOW < level < HIGH:
            return None
        word += (level >= HIGH) << bit
    return word


def registered_count(waves, when):
    """The count register read at time when, or None where a bit is between its levels."""
    return read_word(waves, [f"v(count{bit})" for bit in range(5)], when)


def tap_code(waves, when):
    """The captured taps as 4 n0 + 2 n1 + n2, or None where one is between its levels."""
    return read_word(waves, ["v(taps2)", "v(taps1)", "v(taps0)"], when)


def followed(rise, n1_falls, n0_rises):
    """Whether n1 fell through mid-supply after the n0 rise at rise and before n0's next rise."""
    later = [edge for edge in n0_rises if edge > rise]
    limit = later[0] if later else math.inf
    return any(rise < edge < limit for edge in n1_falls)


def check_window(waves, start, end, following):
    """The ring's count, the counts accepted, the registered count and the last edge's lead.

    following is the next window's opening (or the end of the run), before which posclk must rise.
    An n0 rise that the close pulls down before n1 follows it is not a step of the ring: its state
    never moves on, so the rise is left out of the ring's count and listed as cut short.
    """
    times, supply = waves["time"], waves["v(vdd)"]
    every = crossings(times, waves["v(xhalf.n0)"], supply, rising=True)
    n1_falls = crossings(times, waves["v(xhalf.n1)"], supply, rising=False)
    rises = [edge for edge in every if start < edge < following]
    made = [edge for edge in rises if followed(edge, n1_falls, every)]
    cut = [edge for edge in rises if edge not in made and edge < end]
    before = [edge for edge in made if edge < end]
    ring = len(before)
    least = ring - sum(1 for edge in before if end - edge < IN_FLIGHT)
    most = ring + sum(1 for edge in rises if end <= edge < end + IN_FLIGHT)
    most += sum(1 for edge in cut if end - edge < IN_FLIGHT)
    posclk = first_posclk(waves, end, following)
    registered = registered_count(waves, posclk) if posclk else None
    code = tap_code(waves, posclk) if posclk else None
    least -= code in PARITY_LOW
    most += code in PARITY_HIGH
    lead = end - before[-1] if before else None
    cut_lead = end - cut[-1] if cut else None
    return dict(ring=ring, accepted=range(least, most + 1), registered=registered, taps=code, lead=lead,
                cut=len(cut), cut_lead=cut_lead)


def first_posclk(waves, end, limit):
    """posclk's first rising crossing after the close end and before limit, or None."""
    times, supply = waves["time"], waves["v(vdd)"]
    return next((edge for edge in crossings(times, waves["v(posclk)"], supply, rising=True)
                 if end < edge < limit), None)


def close_transitions(waves, end, code):
    """Each ring node's crossings near the close as (node, time from the close, rising, caught).

    The capture of a node took its crossings up to the one after which the node's level equals
    its tap; of the possible splits, the one nearest the close is taken. The time of capclk's
    rising crossing is returned with them.
    """
    times, supply = waves["time"], waves["v(vdd)"]
    sample = next((edge for edge in crossings(times, waves["v(xhalf.capclk)"], supply, rising=True)
                   if edge > end - NEAR_CLOSE), end)
    listed = []
    for node, name in enumerate(NODES):
        edges = sorted([(edge, True) for edge in crossings(times, waves[name], supply, rising=True)
                        if abs(edge - end) < NEAR_CLOSE]
                       + [(edge, False) for edge in crossings(times, waves[name], supply, rising=False)
                          if abs(edge - end) < NEAR_CLOSE])
        caught = None
        if code is not None and edges:
            tap = (code >> (2 - node)) & 1
            splits = [index for index in range(len(edges) + 1)
                      if (edges[index - 1][1] if index else not edges[0][1]) == tap]
            bounds = [(edges[index - 1][0] if index else -math.inf,
                       edges[index][0] if index < len(edges) else math.inf) for index in splits]
            distance = [0 if low <= end <= high else min(abs(end - low), abs(end - high))
                        for low, high in bounds]
            caught = splits[distance.index(min(distance))] if splits else None
        for index, (edge, rising) in enumerate(edges):
            listed.append((node, edge - end, rising, None if caught is None else index < caught))
    return sample - end, listed


def check_taps(waves, tags):
    """Per-window tap reads and the figures of the tap check: a bubble or an unreadable tap fails."""
    windows = gate_windows(waves)
    if len(windows) != len(tags):
        raise MeasurementError(f"the gate opened {len(windows)} times, the deck has {len(tags)} windows")
    results = []
    for index, (tag, (start, end)) in enumerate(zip(tags, windows)):
        if tag in TAPS_UNREAD:
            continue
        limit = windows[index + 1][1] if index + 1 < len(windows) else waves["time"][-1]
        posclk = first_posclk(waves, end, limit)
        code = tap_code(waves, posclk) if posclk else None
        sample, listed = close_transitions(waves, end, code)
        results.append(dict(index=index, tag=tag, taps=code, sample=sample, transitions=listed,
                            error=code is None or code in BUBBLES))
    caught = [time for result in results for _, time, _, took in result["transitions"] if took]
    missed = [time for result in results for _, time, _, took in result["transitions"] if took is False]
    figures = {"tap_errors": sum(result["error"] for result in results), "tap_windows": len(results)}
    if caught:
        figures["tap_caught_latest_ps"] = max(caught) * 1e12
    if missed:
        figures["tap_missed_earliest_ps"] = min(missed) * 1e12
    return results, figures


def worst_lead(results, pick):
    """Least or greatest lead of the last edge before the close over windows that end on a wrap."""
    leads = [result["lead"] for result in results
             if result["lead"] is not None and result["ring"] > 0 and result["ring"] % 4 == 0]
    return pick(leads) if leads else None


def check_counts(waves, tags):
    """Per-window results and the figures of the count check; tags name the deck's windows in order."""
    windows = gate_windows(waves)
    if len(windows) != len(tags):
        raise MeasurementError(f"the gate opened {len(windows)} times, the deck has {len(tags)} windows")
    results = []
    for index, (tag, (start, end)) in enumerate(zip(tags, windows)):
        if tag not in CHECKED:
            continue
        following = windows[index + 1][0] if index + 1 < len(windows) else waves["time"][-1]
        result = check_window(waves, start, end, following)
        result.update(index=index, tag=tag)
        result["error"] = result["registered"] not in result["accepted"] or result["taps"] is None
        results.append(result)
    stepped = [result for result in results if result["tag"] == "w"]
    figures = {
        "count_errors": sum(result["error"] for result in results),
        "count_windows": len(results),
        "wrap_windows": sum(1 for result in stepped if result["ring"] > 0 and result["ring"] % 4 == 0),
        "cut_short_rises": sum(result["cut"] for result in results),
    }
    least, most = worst_lead(stepped, min), worst_lead(stepped, max)
    if least is not None:
        figures["wrap_lead_min_ps"] = least * 1e12
        figures["wrap_lead_max_ps"] = most * 1e12
    return results, figures


def main():
    # make ring-wraps runs a deck with more stepped windows than the bench's, make ring-taps the
    # tap stepping deck of one corner
    usage = "usage: ring_figures.py [--wrap-steps N | --taps tt|ss|ff]"
    tags = [window["tag"] for window in ring_deck.sched] + ["w"] * ring_deck.WRAP_STEPS
    if len(sys.argv) == 3 and sys.argv[1] == "--wrap-steps" and sys.argv[2].isdigit():
        tags = [window["tag"] for window in ring_deck.sched] + ["w"] * int(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "--taps" and sys.argv[2] in ring_deck.TAP_PERIOD:
        tags = ring_deck.taps_schedule(sys.argv[2])
    elif len(sys.argv) != 1:
        sys.exit(usage)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ring_figures: SIGNOFF_DIR is not set")
    path = os.path.join(folder, WAVE_FILE)
    try:
        with open(path) as handle:
            waves = read_waves(handle.read())
        results, figures = check_counts(waves, tags)
        tap_results, tap_figures = check_taps(waves, tags)
    except (OSError, MeasurementError) as error:
        sys.exit(f"ring_figures: {path}: {error}")
    for result in tap_results:
        verdict = "bubble" if result["error"] else "ok"
        listed = " ".join(f"n{node}{'r' if rising else 'f'}{time * 1e12:+.0f}"
                          f"{'' if took is None else ('c' if took else 'm')}"
                          for node, time, rising, took in result["transitions"])
        print(f"tap check: window {result['index']} {result['tag']} taps {result['taps']} "
              f"capclk_ps {result['sample'] * 1e12:+.0f} {listed} {verdict}")
    for result in results:
        lead = "none" if result["lead"] is None else f"{result['lead'] * 1e12:.0f}"
        verdict = "wrong" if result["error"] else "ok"
        cut = "" if result["cut_lead"] is None else f" cut_short {result['cut']} at {result['cut_lead'] * 1e12:.0f} ps"
        print(f"count check: window {result['index']} {result['tag']} ring {result['ring']} "
              f"registered {result['registered']} taps {result['taps']} lead_ps {lead}{cut} {verdict}")
    figures.update(tap_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
