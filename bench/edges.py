import math

import numpy as np

TOLERANCE = 40e-12           # pin-to-pin alignment limit, seconds
BAND_FRACTION = 0.1          # hysteresis half-width as a fraction of the level
RUNT_FRACTION = 0.4          # of the reference's shorter phase


class WaveformError(Exception):
    """A wrdata file or one of its columns cannot be read."""


class MeasurementError(Exception):
    """A figure cannot be formed from the edges that were found."""


# WRDATA INPUT

class Waveforms:
    """Vectors of one wrdata file on their shared time scale."""

    def __init__(self, path, time, values, names, layout):
        self.path = path
        self.time = time
        self.values = values
        self.names = names
        self.layout = layout

    def column(self, key):
        """Values of the vector named key, or at 1-based position key."""
        text = str(key).strip()
        lowered = [name.lower() for name in self.names]
        if text.lower() in lowered:
            if lowered.count(text.lower()) > 1:
                raise WaveformError(f"{self.path}: vector name {text!r} appears more than once")
            return self.values[lowered.index(text.lower())]
        if text.isdigit():
            position = int(text)
            if 1 <= position <= len(self.values):
                return self.values[position - 1]
        raise WaveformError(f"{self.path}: no vector {text!r} (have {', '.join(self.names)})")


def _parse_number(token):
    try:
        return float(token)
    except ValueError:
        return None


def _diagnose(path, lines, width, first_number):
    for number, line in enumerate(lines, start=first_number):
        tokens = line.split()
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        if any(_parse_number(token) is None for token in tokens):
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}")


def read_wrdata(path, names=None, layout="auto"):
    """Read an ngspice wrdata ASCII file, paired or single-scale, with or without a name header."""
    if layout not in ("auto", "pairs", "single"):
        raise ValueError(f"layout must be auto, pairs or single, not {layout!r}")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # HEADER
    header = None
    first = lines[0].split()
    parsed = [_parse_number(token) for token in first]
    if all(value is None for value in parsed):
        header = first
        lines = lines[1:]
    elif any(value is None for value in parsed):
        raise WaveformError(f"{path}:1: mixed names and numbers")
    if not lines:
        raise WaveformError(f"{path}: header but no data")

    # ROWS
    width = len(header) if header else len(lines[0].split())
    if any(not line.strip() for line in lines):
        raise WaveformError(f"{path}: blank line inside the data (several plots or sweeps?)")
    try:
        data = np.loadtxt(lines, dtype=float, ndmin=2)
    except ValueError:
        _diagnose(path, lines, width, 2 if header else 1)
        raise WaveformError(f"{path}: unreadable data") from None
    if data.shape[1] != width:
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {width}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value in the data")
    if data.shape[0] < 2 or width < 2:
        raise WaveformError(f"{path}: needs a time column, a value column and two rows")

    # LAYOUT
    if layout == "auto":
        if header:
            scale = header[0].lower()
            paired = width % 2 == 0 and all(name.lower() == scale for name in header[0::2])
        else:
            paired = width % 2 == 0 and all(np.array_equal(data[:, 0], data[:, k]) for k in range(2, width, 2))
        layout = "pairs" if paired else "single"
    if layout == "pairs":
        if width % 2:
            raise WaveformError(f"{path}: odd column count {width} in a paired layout")
        for k in range(2, width, 2):
            if not np.array_equal(data[:, 0], data[:, k]):
                raise WaveformError(f"{path}: time column {k + 1} differs from column 1")
        value_index = list(range(1, width, 2))
    else:
        value_index = list(range(1, width))

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.flatnonzero(steps < 0)[0]) + 2
        raise WaveformError(f"{path}: time runs backwards at data row {bad}")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path}: time does not advance")

    # NAMES
    found = [header[k] for k in value_index] if header else None
    if names is not None:
        names = list(names)
        if len(names) != len(value_index):
            raise WaveformError(f"{path}: {len(value_index)} vectors but {len(names)} names given")
        if found and [n.lower() for n in names] != [n.lower() for n in found]:
            raise WaveformError(f"{path}: names given {names} differ from the header {found}")
    else:
        names = found if found else [str(k + 1) for k in range(len(value_index))]

    values = [data[:, k].copy() for k in value_index]
    return Waveforms(path, time.copy(), values, names, layout)


# EDGES

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("non-finite sample")
    return t, v


def _interpolate(t, v, j, level):
    span = v[j + 1] - v[j]
    if span == 0:
        return float(t[j])
    return float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / span)


def _transitions(t, v, level, band):
    # A transition is registered only when the trace leaves the band on the far side, and it is timed at
    # the last crossing of the level before that. An excursion through the level that returns to its own
    # side of the band is kept apart as a partial pulse.
    t, v = _check_trace(t, v)
    if band is None:
        band = BAND_FRACTION * abs(level)
    if band < 0:
        raise ValueError("band must not be negative")
    high = v > level + band
    low = v < level - band
    decided = np.flatnonzero(high | low)
    times, directions, partial = [], [], []
    if decided.size < 2:
        return np.array(times), np.array(directions, dtype=int), np.array(partial)
    state = high[decided]

    for c in np.flatnonzero(state[1:] != state[:-1]):
        a, b = decided[c], decided[c + 1]
        segment = v[a:b + 1]
        if state[c + 1]:
            hits = np.flatnonzero((segment[:-1] < level) & (segment[1:] >= level))
        else:
            hits = np.flatnonzero((segment[:-1] > level) & (segment[1:] <= level))
        times.append(_interpolate(t, v, a + int(hits[-1]), level))
        directions.append(1 if state[c + 1] else -1)

    gaps = np.flatnonzero((np.diff(decided) > 1) & (state[1:] == state[:-1]))
    for c in gaps:
        a, b = decided[c], decided[c + 1]
        inside = v[a + 1:b]
        if state[c] and inside.min() <= level:
            partial.append(float(t[a + 1 + int(np.argmin(inside))]))
        elif not state[c] and inside.max() >= level:
            partial.append(float(t[a + 1 + int(np.argmax(inside))]))
    return np.array(times), np.array(directions, dtype=int), np.array(partial)


def crossings(t, v, level, direction, band=None):
    """Times of rising or falling crossings of level, interpolated, with hysteresis against ringing."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    times, directions, _ = _transitions(t, v, level, band)
    return times[directions == (1 if direction == "rise" else -1)]


def pair_edges(ref_edges, out_edges, window):
    """For each reference edge, the nearest output edge inside the window and its delay (NaN if none)."""
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    out = np.sort(np.asarray(out_edges, dtype=float))
    if np.ndim(window) == 0:
        low, high = -abs(float(window)), abs(float(window))
    else:
        low, high = (float(x) for x in window)
    if high < low:
        raise ValueError("window must run from its lower to its upper bound")
    paired = np.full(ref.shape, np.nan)
    first = np.searchsorted(out, ref + low, side="left")
    last = np.searchsorted(out, ref + high, side="right")
    for i in range(ref.size):
        if last[i] > first[i]:
            candidates = out[first[i]:last[i]]
            paired[i] = candidates[np.argmin(np.abs(candidates - ref[i]))]
    return ref, paired, paired - ref


def duty_cycle(t, v, level, band=None):
    """Start time and high fraction of every whole cycle, rising edge to rising edge."""
    times, directions, _ = _transitions(t, v, level, band)
    rises = np.flatnonzero(directions == 1)
    starts, duties = [], []
    for a, b in zip(rises[:-1], rises[1:]):
        # Transitions alternate, so the one between two rises is the fall.
        period = times[b] - times[a]
        starts.append(times[a])
        duties.append((times[a + 1] - times[a]) / period)
    return np.array(starts), np.array(duties)


def period(ref_rise):
    """Median reference period from its rising edges."""
    ref_rise = np.asarray(ref_rise, dtype=float)
    if ref_rise.size < 2:
        raise MeasurementError("fewer than two reference rising edges")
    return float(np.median(np.diff(ref_rise)))


def cycle_edges(ref_rise, enable_time, cycles):
    """Enable time followed by the first cycles reference rising edges after it."""
    ref_rise = np.sort(np.asarray(ref_rise, dtype=float))
    after = ref_rise[ref_rise > enable_time]
    if cycles < 1:
        raise MeasurementError("the run must hold at least one cycle")
    if after.size < cycles:
        raise MeasurementError(f"run holds {after.size} reference cycles after enable, {cycles} expected")
    return np.concatenate(([float(enable_time)], after[:cycles]))


# FIGURES

def _aligned(ref, out, start, stop, tolerance):
    ref = np.asarray(ref, dtype=float)
    out = np.asarray(out, dtype=float)
    ref_in = ref[(ref >= start) & (ref <= stop)]
    out_in = out[(out >= start) & (out <= stop)]
    _, _, forward = pair_edges(ref_in, out, tolerance)
    _, _, backward = pair_edges(out_in, ref, tolerance)
    return bool(np.all(np.isfinite(forward)) and np.all(np.isfinite(backward)))


def lock_cycles(ref_rise, ref_fall, out_rise, out_fall, lock_rise, lock_fall, enable_time, cycles,
                tolerance=TOLERANCE):
    """Reference cycles from enable to the rise of lock, or cycles + 1 unless aligned to the end."""
    bounds = cycle_edges(ref_rise, enable_time, cycles)
    stop = bounds[-1]
    lock_rise = np.asarray(lock_rise, dtype=float)
    lock_fall = np.asarray(lock_fall, dtype=float)
    rises = lock_rise[(lock_rise > enable_time) & (lock_rise <= stop)]
    if rises.size == 0:
        return cycles + 1
    locked_at = rises[0]
    if np.any((lock_fall > locked_at) & (lock_fall <= stop)):
        return cycles + 1
    for ref, out in ((ref_rise, out_rise), (ref_fall, out_fall)):
        if not _aligned(ref, out, locked_at, stop, tolerance):
            return cycles + 1
    return int(np.searchsorted(bounds[1:], locked_at, side="left")) + 1


def phase_error_ps(ref_rise, ref_fall, out_rise, out_fall, start, stop):
    """Largest magnitude of the mean rising or mean falling output offset from the reference, in ps."""
    window = period(ref_rise) / 4
    worst = 0.0
    for ref, out, label in ((ref_rise, out_rise, "rising"), (ref_fall, out_fall, "falling")):
        ref = np.asarray(ref, dtype=float)
        chosen = ref[(ref > start) & (ref <= stop)]
        if chosen.size == 0:
            raise MeasurementError(f"no {label} reference edge in the phase-error window")
        _, _, offset = pair_edges(chosen, out, window)
        if not np.all(np.isfinite(offset)):
            missing = chosen[~np.isfinite(offset)][0]
            raise MeasurementError(f"no {label} output edge within {window * 1e12:.0f} ps of {missing * 1e9:.4f} ns")
        worst = max(worst, abs(float(np.mean(offset))))
    return worst * 1e12


def runt_pulses(t, ref, out, level, band=None, fraction=RUNT_FRACTION):
    """Output phases shorter than fraction of the reference's shorter phase, partial pulses included."""
    times, directions, _ = _transitions(t, ref, level, band)
    widths = np.diff(times)
    high = widths[directions[:-1] == 1]
    low = widths[directions[:-1] == -1]
    if high.size == 0 or low.size == 0:
        raise MeasurementError("reference has no whole high and low phase")
    limit = fraction * min(float(np.median(high)), float(np.median(low)))
    times, _, partial = _transitions(t, out, level, band)
    return int(np.sum(np.diff(times) < limit)) + int(partial.size)


def relock_cycles(ref_rise, ref_fall, out_rise, out_fall, disturb_time, tolerance=TOLERANCE, run=4):
    """Whole reference cycles from the disturbed edge to the first of run aligned edges in a row."""
    rises = np.sort(np.asarray(ref_rise, dtype=float))
    rises = rises[rises >= disturb_time]
    length = period(rises)
    sequence = [(float(x), 1) for x in rises]
    sequence += [(float(x), -1) for x in ref_fall if x >= disturb_time]
    sequence.sort()
    good = []
    for time, direction in sequence:
        out = out_rise if direction == 1 else out_fall
        _, _, delay = pair_edges([time], out, tolerance)
        good.append(bool(np.isfinite(delay[0])))

    # Elapsed time is rounded up to whole periods, less 1% so that a rising edge a whole number of
    # periods on does not round up through jitter.
    def whole(time):
        return int(math.ceil((time - sequence[0][0]) / length - 0.01))
    for i in range(len(good) - run + 1):
        if all(good[i:i + run]):
            return whole(sequence[i][0])
    return whole(sequence[-1][0]) + 1


def settled_delay_ps(ref_rise, ref_fall, out_rise, out_fall, stop, cycles=4):
    """Mean delay from each reference edge to the opposite output edge it launches, last cycles, in ps."""
    ref_rise = np.sort(np.asarray(ref_rise, dtype=float))
    ref_fall = np.asarray(ref_fall, dtype=float)
    length = period(ref_rise)
    rises = ref_rise[ref_rise <= stop]
    if rises.size < cycles + 1:
        raise MeasurementError(f"fewer than {cycles} whole reference cycles before {stop * 1e9:.4f} ns")
    start, end = rises[-cycles - 1], rises[-1]
    delays = []
    for ref, out, label in ((ref_rise, out_fall, "falling"), (ref_fall, out_rise, "rising")):
        chosen = ref[(ref >= start) & (ref < end)]
        _, _, delay = pair_edges(chosen, out, (0.0, length))
        if not np.all(np.isfinite(delay)):
            raise MeasurementError(f"a reference edge launched no {label} output edge within one period")
        delays.extend(delay)
    return float(np.mean(delays)) * 1e12


def _window_integral(t, y, start, stop):
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def power_mw(t, current, vdd, start, stop, sign=-1.0):
    """Mean of vdd times the supply current between start and stop, trapezoidal, in mW."""
    t, current = _check_trace(t, current)
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not start < stop:
        raise MeasurementError("power window is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("power window runs outside the data")
    # ngspice gives a source's branch current flowing into its positive node, so a supply that delivers
    # power shows a negative current and sign is -1.
    power = _window_integral(t, sign * supply * current, start, stop) / (stop - start)
    if not power > 0 or not math.isfinite(power):
        raise MeasurementError(f"supply power {power * 1e3:.4g} mW is not positive (current column or sign?)")
    return power * 1e3
