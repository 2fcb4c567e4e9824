#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRAN = ".tran 5p {stop_time} 0 100p uic"
OPTIONS = ".options xtrtol=7 klu bypass=1"
PERIOD = ".param period=5n"
STOP = ".param stop_time=103n"
COSIM_DELAY = 120e-12
CYCLES = 16
SHELL_CYCLES = "--cycles 16"
SIM_ARGS = 'sim_args=["$ROOT/build/cosim/loop_logic_cosim.vvp"]'
CORNERS = ("tt_025C_1v80", "ss_n40C_1v71", "ff_125C_1v89")
RESET = "vreset reset_source 0 pwl(0 0 0.5n 0 0.55n {vdd})"
# Supply bands that tell the corners apart, as the deck's STA delays are chosen
SS_BELOW, FF_ABOVE = 1.75, 1.85
# The shim cannot see the corner, so a deck with every corner's sets releases reset at a time of
# its own for each and the shim reads that time.
CORNER_RESET = ("vreset reset_source 0 pwl(0 0 {reset_at} 0 {reset_end} {vdd})\n"
                f".param reset_at={{vdd < {SS_BELOW} ? 0.2n : (vdd > {FF_ABOVE} ? 0.35n : 0.5n)}}\n"
                f".param reset_end={{vdd < {SS_BELOW} ? 0.25n : (vdd > {FF_ABOVE} ? 0.4n : 0.55n)}}")
SOLVER_OPTIONS = ("abstol", "vntol", "reltol", "chgtol", "method")
SET_KEYS = {"periods": 31, "phase": 5, "period": 31, "tap": 63, "d": 7, "f": 7}

# LOCKED START
# The logic is set in lock on the first clk_half edge after reset (1.7 ns at 200 MHz). The refresh
# count makes the load come on the next rising edge, and the bank takes the refreshed set about 4.5
# reference cycles later, so the run ends two settled cycles after the refresh.
LOCKED_EDGE = 1
LOCKED_REFRESH = 7
LOCKED_CYCLES = 10
LOCKED_STOP = "52.5n"
LOCKED_PHASE_CYCLES = 2
LOCKED_POWER_CYCLES = (3, 10)
BEFORE_CYCLES = (2, 6)     # cycles after the start that run the moved F, before any bank change
RUN_LINE = "\nrun\n"
ENABLE_SEARCH = ("meas tran t_run when v(xdll.run)=0.9 rise=1 td=5n\nlet t_look = t_run - 4n\n")
PROFILE_TIMES = (0.5, 1, 1.5, 2, 3, 4, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50)   # ns
PROFILE = re.compile(r"loop_profile at ([0-9.eE+-]+)(n| s)")     # earlier decks printed the stop in ns
LOCKED_OFFSETS = {"h": 0, "l": 2}
BANK = re.compile(r"loop_logic: bank_([hl]) periods (\d+) phase (\d+) period (\d+) tap ([01]{6}) "
                  r"d (\d+) f (\d+) valid ([01x]) at (\d+) ps")
WINDOW = re.compile(r"loop_logic: window_([hl]) position (\d+) held (\d+) usable ([01x]) fired ([01x]) at (\d+) ps")
START = re.compile(r"loop_logic: locked start at (\d+) ps")


class VariantError(Exception):
    """A deck copy cannot be written or a run's edges cannot be read."""


# DECK COPY

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise VariantError(f"bench/loop.sp must hold the line '{old}' exactly once")
    return text.replace(old, new)


def solver_options(text):
    """Extra solver options as name=value words, limited to the tolerances and the method."""
    words = text.split()
    for word in words:
        name, _, value = word.partition("=")
        if name not in SOLVER_OPTIONS or not value:
            raise VariantError(f"solver option '{word}' must be one of {', '.join(SOLVER_OPTIONS)} with a value")
        if name == "method" and value not in ("trap", "gear"):
            raise VariantError(f"method must be trap or gear, not {value}")
        if name != "method":
            try:
                if not float(value) > 0:
                    raise ValueError
            except ValueError:
                raise VariantError(f"solver option {name} needs a positive number, not {value}") from None
    return " ".join(words)


def edit_deck(deck, step_ps=100.0, bypass=1, period_ns=5.0, options="", step_ff_ps=None):
    for step in (step_ps, step_ps if step_ff_ps is None else step_ff_ps):
        if not 0 < step * 1e-12 < COSIM_DELAY:
            raise VariantError(f"largest step {step} ps must lie below d_cosim's 120 ps output delay")
    if bypass not in (0, 1):
        raise VariantError(f"bypass must be 0 or 1, not {bypass}")
    if not 5.0 <= period_ns <= 10.0:
        raise VariantError(f"reference period {period_ns} ns lies outside 5 to 10 ns")

    if step_ff_ps is None:
        deck = replace_once(deck, TRAN, f".tran 5p {{stop_time}} 0 {step_ps:g}p uic")
    else:
        # The fast corner's ring period is the shortest, so it takes a step of its own.
        deck = replace_once(deck, TRAN, f".param largest_step={{vdd > {FF_ABOVE} ? {step_ff_ps:g}p : {step_ps:g}p}}\n"
                            ".tran 5p {stop_time} 0 {largest_step} uic")
    extra = solver_options(options)
    deck = replace_once(deck, OPTIONS, f".options xtrtol=7 klu bypass={bypass}" + (f" {extra}" if extra else ""))
    if period_ns != 5.0:
        # Enable and lock come later in time at a longer period, so the run keeps its cycle count.
        deck = replace_once(deck, PERIOD, f".param period={period_ns:g}n")
        deck = replace_once(deck, STOP, f".param stop_time={103 * period_ns / 5:g}n")
    return deck


def write_deck(out_dir, name, step_ps, bypass, period_ns, options=""):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = edit_deck((ROOT / "bench/loop.sp").read_text(), step_ps, bypass, period_ns, options)
    (out_dir / f"{name}.sp").write_text(deck)

    config = (ROOT / "signoff/estrel.toml").read_text()
    head = config.split("\n[[bench]]", 1)[0]
    if head == config:
        raise VariantError("signoff/estrel.toml has no [[bench]]")
    (out_dir / f"{name}.toml").write_text(
        head + f'\n\n[[bench]]\nname = "{name}"\ndeck = "{out_dir}/{name}.sp"\nminutes = 150\n')


def settled_sets(log_text):
    """The last bank each half printed in a run's log."""
    sets = {}
    for match in BANK.finditer(log_text):
        side, periods, phase, period, tap, d, f, valid, _ = match.groups()
        if valid != "1":
            continue
        sets[side] = {"periods": int(periods), "phase": int(phase), "period": int(period),
                      "tap": int(tap, 2), "d": int(d), "f": int(f)}
    missing = [side for side in "hl" if side not in sets]
    if missing:
        raise VariantError(f"the log holds no valid bank of half {', '.join(missing)}")
    return sets


def locked_start(settled, offsets):
    start = {}
    for side in "hl":
        chosen = dict(settled[side])
        chosen["f"] += offsets[side]
        if not 0 <= chosen["f"] <= 7:
            raise VariantError(f"F of half {side} moved by {offsets[side]} leaves 0 to 7 (settled {settled[side]['f']})")
        start[side] = chosen
    return start


def profile_block(times, stop_ns):
    """Stops that print the run's cumulative time and iterations along the transient."""
    times = [time for time in times if time < stop_ns]
    lines = ["* RUN TIME PROFILE",
             "* A stop that ngspice passes over must not leave a resume for a finished run, which would start",
             "* the transient again, so the loop checks the time reached and counts the stops."]
    lines += [f"stop when time = {time:g}n" for time in times]
    lines += ["run", "let profile_stops = 0", f"while time[length(time) - 1] < {stop_ns - 0.1:g}n",
              f"  if profile_stops >= {len(times)}", "    break", "  end",
              "  let profile_at = time[length(time) - 1]", '  echo "loop_profile at $&profile_at s"',
              "  rusage time traniter tranpoints accept rejected loadtime",
              "  let profile_stops = profile_stops + 1", "  resume", "end"]
    return "\n" + "\n".join(lines) + "\n"


CORNER_VDD = {"ss_n40C_1v71": f"corner_vdd < {SS_BELOW}", "ff_125C_1v89": f"corner_vdd > {FF_ABOVE}",
              "tt_025C_1v80": f"corner_vdd >= {SS_BELOW} & corner_vdd <= {FF_ABOVE}"}


def no_sets_check(start):
    """Control lines that end a run at the first stop at a corner that has no held sets."""
    lines = []
    for corner in CORNERS:
        if start[corner] is None:
            lines += [f"if {CORNER_VDD[corner]}", f'  echo "loop_locked: no held sets at {corner}, run stopped"',
                      "  quit 1", "end"]
    if not lines:
        return ""
    return "\n".join(["let corner_vdd = v(vdd)[length(time) - 1]"] + lines) + "\n"


def locked_arguments(start, edge, suffix=""):
    arguments = [f"+{key}_{side}{suffix}={start[side][key]}" for side in "hl" for key in SET_KEYS]
    return ", ".join(f'"{argument}"' for argument in arguments)


def common_arguments(edge, corners=False):
    arguments = [f"+locked_edge={edge}", f"+refresh_count={LOCKED_REFRESH}", "+write0=0"]
    return ", ".join(f'"{argument}"' for argument in arguments + (["+corner_sets"] if corners else []))


def read_sets(path):
    """Held sets of each corner from the committed sets file, every field checked."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VariantError(f"cannot read the held sets: {error}") from None
    sets = {}
    for corner in CORNERS:
        entry = table.get(corner)
        if not isinstance(entry, dict) or not str(entry.get("run", "")).strip():
            raise VariantError(f"{path} has no sets, or no run named, for {corner}")

        # A corner whose reference left no set to hold says why, and its run fails in bench-post
        if "none" in entry:
            if set(entry) != {"run", "none"} or not str(entry["none"]).strip():
                raise VariantError(f"{corner}: 'none' must stand alone with the run and give a reason")
            sets[corner] = None
            continue
        sets[corner] = {}
        for side in "hl":
            values = entry.get(side)
            if not isinstance(values, dict) or set(values) != set(SET_KEYS):
                raise VariantError(f"{corner} half {side} must give exactly {', '.join(SET_KEYS)}")
            for key, largest in SET_KEYS.items():
                if not isinstance(values[key], int) or not 0 <= values[key] <= largest:
                    raise VariantError(f"{corner} half {side}: {key} = {values[key]!r} lies outside 0 to {largest}")
            sets[corner][side] = dict(values)
    return sets


def edit_locked(deck, start, edge=LOCKED_EDGE, stop=LOCKED_STOP, cycles=LOCKED_CYCLES, profile=PROFILE_TIMES):
    """Locked start on one set of both halves, or on each corner's sets when start maps corners to them."""
    single = set(start) == set("hl")
    if single:
        arguments = f"{common_arguments(edge)}, {locked_arguments(start, edge)}"
    else:
        missing = [corner for corner in CORNERS if corner not in start]
        if missing:
            raise VariantError(f"no held sets for {', '.join(missing)}")
        if all(start[corner] is None for corner in CORNERS):
            raise VariantError("no corner has held sets")
        arguments = ", ".join([common_arguments(edge, corners=True)] + [
            locked_arguments(start[corner], edge, "_" + corner.split("_")[0])
            for corner in CORNERS if start[corner] is not None])
        deck = replace_once(deck, RESET, CORNER_RESET)
    deck = replace_once(deck, SIM_ARGS, f"{SIM_ARGS[:-1]}, {arguments}]")
    # the deck copy may already carry a stop scaled to its period
    stops = re.findall(r"^\.param stop_time=\S+$", deck, flags=re.M)
    if len(stops) != 1:
        raise VariantError("the loop deck must set stop_time exactly once")
    deck = deck.replace(stops[0], f".param stop_time={stop}")

    # run rises about 0.7 ns after the first clk_half edge, before the closed loop's 5 ns search start.
    deck = replace_once(deck, ENABLE_SEARCH, "meas tran t_run when v(xdll.run)=0.9 rise=1 td=1n\n"
                        "let t_look = t_run - 4n\nif t_look < 1n\n  let t_look = 1n\nend\n")
    if profile:
        block = profile_block(profile, float(stop.rstrip("n")))
        if not single:
            block = block.replace(RUN_LINE, RUN_LINE + no_sets_check(start), 1)
        deck = replace_once(deck, RUN_LINE, block)
    figures = (f"--cycles {cycles} --phase-cycles {LOCKED_PHASE_CYCLES} "
               f"--power-cycles {LOCKED_POWER_CYCLES[0]} {LOCKED_POWER_CYCLES[1]} "
               "--figures phase_error_ps power_mw runt_pulses")
    return replace_once(deck, SHELL_CYCLES, figures)


def write_locked(out_dir, name, settled_log, step_ps, bypass, offsets, options="", period_ns=5.0):
    try:
        settled = settled_sets(Path(settled_log).read_text(errors="replace"))
    except OSError as error:
        raise VariantError(f"cannot read the settled run's log: {error}") from None
    start = locked_start(settled, offsets)
    write_deck(out_dir, name, step_ps, bypass, period_ns, options)
    deck_path = Path(out_dir) / f"{name}.sp"
    stop = f"{float(LOCKED_STOP.rstrip('n')) * period_ns / 5.0:g}n"
    deck_path.write_text(edit_locked(deck_path.read_text(), start, stop=stop))
    (Path(out_dir) / f"{name}.json").write_text(json.dumps(
        {"settled": settled, "start": start, "offsets": offsets, "from": str(settled_log)}, indent=1) + "\n")


def write_bench_deck(path, sets_path, step_ps, bypass, options="", step_ff_ps=None):
    """The locked start at every corner, for the loop_locked bench."""
    starts = {corner: None if sets is None else locked_start(sets, LOCKED_OFFSETS)
              for corner, sets in read_sets(sets_path).items()}
    deck = edit_locked(edit_deck((ROOT / "bench/loop.sp").read_text(), step_ps, bypass, options=options,
                                 step_ff_ps=step_ff_ps), starts)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(deck)


def bench_post(sets_path, run_dir, corner):
    """Count and correction figures of a loop_locked run, from the corner's held sets."""
    sets = read_sets(sets_path)
    if corner not in sets:
        raise VariantError(f"no held sets for corner {corner!r}")
    if sets[corner] is None:
        raise VariantError(f"no held sets at {corner}: the locked start was not run there")
    run_dir = Path(run_dir)
    try:
        log_text = (run_dir / "run.log").read_text(errors="replace")
    except OSError as error:
        raise VariantError(f"cannot read the run's log: {error}") from None
    start = locked_start(sets[corner], LOCKED_OFFSETS)
    lines, _ = locked_checks(log_text, edges.read_wrdata(run_dir / "loop_wave.txt"), start, LOCKED_OFFSETS)
    return lines


# LOCKED EDGES

def locked_edges(time, ckref, ckdll, lock, level, enable_time=None, cycles=CYCLES, after=None):
    """Offsets (s) of every output edge from lock (or a later time) to the window's end, rising and falling apart."""
    lock_rise = edges.crossings(time, lock, level, "rise")
    if enable_time is not None:
        lock_rise = lock_rise[lock_rise > enable_time]
    if len(lock_rise) == 0:
        raise VariantError("lock never rises")
    ref_rise = edges.crossings(time, ckref, level, "rise")
    start = lock_rise[0] if after is None else max(lock_rise[0], after)
    half = edges.period(ref_rise) / 2
    stop = time[-1] - half / 2
    if enable_time is not None:
        stop = min(stop, edges.cycle_edges(ref_rise, enable_time, cycles)[-1])
    result = {}
    for direction in ("rise", "fall"):
        result[direction] = edge_offsets(time, ckref, ckdll, level, direction, start, stop)
    return start, result


def read_run(path, enable_time=None, cycles=CYCLES, after=None):
    waves = edges.read_wrdata(path)
    supply = waves.column("v(vdd)")
    level = float(np.median(supply)) / 2
    return locked_edges(waves.time, waves.column("v(ckref)"), waves.column("v(ckdll)"),
                        waves.column("v(lock)"), level, enable_time, cycles, after)


def largest_difference(run, reference):
    """Largest difference (s) between edges of two runs at the same reference edge."""
    worst = None
    for direction in ("rise", "fall"):
        ref_a, offset_a = run[direction]
        ref_b, offset_b = reference[direction]
        common = 0
        for edge, offset in zip(ref_a, offset_a):
            match = np.flatnonzero(np.abs(ref_b - edge) < 1e-12 + 1e-3 * np.abs(edge))
            if len(match) == 0:
                continue
            common += 1
            difference = abs(offset - offset_b[match[0]])
            worst = difference if worst is None else max(worst, difference)
        if common == 0:
            raise VariantError(f"the runs share no locked {direction} edge")
    return worst


def edge_offsets(time, ckref, ckdll, level, direction, start, stop):
    """Reference edges in (start, stop] and the offsets (s) of their output edges."""
    ref = edges.crossings(time, ckref, level, direction)
    out = edges.crossings(time, ckdll, level, direction)
    ref = ref[(ref > start) & (ref <= stop)]
    if len(ref) == 0:
        raise VariantError(f"no reference {direction} edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    half = edges.period(edges.crossings(time, ckref, level, "rise")) / 2
    offsets = []
    for edge in ref:
        near = out[np.abs(out - edge) < half]
        if len(near) != 1:
            raise VariantError(f"reference {direction} at {edge * 1e9:.3f} ns has {len(near)} output edges near it")
        offsets.append(near[0] - edge)
    return ref, np.array(offsets)


def locked_checks(log_text, waves, start_sets, offsets):
    """Count and correction checks of a locked start."""
    found = START.search(log_text)
    if not found:
        raise VariantError("the log has no locked start")
    start = int(found.group(1)) * 1e-12
    lines = []

    # COUNT
    misses, windows = 0, 0
    for side in "hl":
        seen = [match for match in WINDOW.finditer(log_text) if int(match.group(6)) * 1e-12 > start]
        seen = [match for match in seen if match.group(1) == side][1:]
        if not seen:
            raise VariantError(f"no window of half {side} after the locked start")
        for match in seen:
            windows += 1
            if match.group(4) != "1" or match.group(2) != match.group(3):
                misses += 1
    lines.append(f"count_windows = {windows}")
    lines.append(f"count_misses = {misses}")

    # BANK CHANGES
    changes = {}
    for match in BANK.finditer(log_text):
        side, f, time = match.group(1), int(match.group(7)), int(match.group(9)) * 1e-12
        if time > start and f != start_sets[side]["f"] and side not in changes:
            changes[side] = (time, f)
    for side in "hl":
        if offsets[side] != 0 and side not in changes:
            raise VariantError(f"half {side} started with F moved by {offsets[side]} and its bank never changed F")

    # EDGES BEFORE AND AFTER THE REFRESH
    time = waves.time
    ckref, ckdll = waves.column("v(ckref)"), waves.column("v(ckdll)")
    level = float(np.median(waves.column("v(vdd)"))) / 2
    period = edges.period(edges.crossings(time, ckref, level, "rise"))
    bank_time = min([t for t, _ in changes.values()], default=None)
    if bank_time is None:
        raise VariantError("no bank changed F after the locked start")
    last_bank = max(t for t, _ in changes.values())
    first, last = BEFORE_CYCLES
    right = True
    for side, direction in (("l", "rise"), ("h", "fall")):
        _, before = edge_offsets(time, ckref, ckdll, level, direction, start + first * period,
                                 min(start + last * period, bank_time))
        _, after = edge_offsets(time, ckref, ckdll, level, direction, last_bank + period, time[-1] - period / 4)
        mean_before, mean_after = float(np.mean(before)), float(np.mean(after))
        lines.append(f"{direction}_before_ps = {mean_before * 1e12:.2f}")
        lines.append(f"{direction}_after_ps = {mean_after * 1e12:.2f}")
        if offsets[side] != 0:
            step = changes[side][1] - start_sets[side]["f"]
            lines.append(f"f_step_{side} = {step:+d}")
            toward = abs(mean_after) < abs(mean_before)
            sign = step * offsets[side] < 0 and (mean_after - mean_before) * offsets[side] < 0
            right = right and toward and sign
    lines.append(f"correction_errors = {0 if right else 1}")
    return lines, misses == 0 and right


# RUN TIME
RUSAGE = {
    "cpu_s": re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M),
    "iterations": re.compile(r"^Transient iterations = (\d+)", re.M),
    "points": re.compile(r"^Transient timepoints = (\d+)", re.M),
    "accepted": re.compile(r"^Accepted timepoints = (\d+)", re.M),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)", re.M),
    "load_s": re.compile(r"^Matrix load time = ([0-9.eE+-]+)", re.M),
}
SETUP = re.compile(r"^(?:Netlist loading|Subckt and Param expansion|Netlist parsing) time = ([0-9.eE+-]+)", re.M)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
MEMORY = re.compile(r"^Maximum ngspice program size = +([0-9.]+) MB", re.M)


def rusage_block(text):
    """The counters of one rusage print, every one required."""
    values = {}
    for key, pattern in RUSAGE.items():
        found = pattern.search(text)
        if not found:
            raise VariantError(f"rusage print without '{pattern.pattern[1:].split(' (')[0].split(' =')[0]}'")
        values[key] = float(found.group(1))
    return values


def run_profile(log_text):
    """Cumulative counters at each profile stop and at the end, from a run's log."""
    ends = list(ELAPSED.finditer(log_text))
    if len(ends) != 1:
        raise VariantError(f"the log holds {len(ends)} closing rusage prints, not one")
    stops = list(PROFILE.finditer(log_text))
    rows = []
    for index, stop in enumerate(stops):
        following = stops[index + 1].start() if index + 1 < len(stops) else ends[0].start()
        time_ns = float(stop.group(1)) * (1.0 if stop.group(2) == "n" else 1e9)
        rows.append((time_ns, rusage_block(log_text[stop.end():following])))
    total = rusage_block(log_text[ends[0].start():])
    total["elapsed_s"] = float(ends[0].group(1))
    total["setup_s"] = sum(float(match.group(1)) for match in SETUP.finditer(log_text[ends[0].start():]))
    memory = MEMORY.search(log_text[ends[0].start():])
    if not memory:
        raise VariantError("the closing rusage print has no program size")
    total["memory_gb"] = float(memory.group(1)) / 1e3
    for (time, earlier), (_, later) in zip(rows, rows[1:]):
        if later["iterations"] < earlier["iterations"] or later["cpu_s"] < earlier["cpu_s"]:
            raise VariantError(f"rusage counters fall after the stop at {time:g} ns")
    return rows, total


def profile_lines(rows, total, stop_ns):
    """Time, points and iterations in each window between profile stops."""
    lines = ["window_ns cpu_s accepted rejected iterations iterations_per_point load_s"]
    edges_ns = [0.0] + [time for time, _ in rows] + [stop_ns]
    counters = [dict.fromkeys(RUSAGE, 0.0)] + [values for _, values in rows] + [total]
    for start, stop, before, after in zip(edges_ns, edges_ns[1:], counters, counters[1:]):
        points = after["points"] - before["points"]
        iterations = after["iterations"] - before["iterations"]
        per_point = iterations / points if points else float("nan")
        lines.append(f"{start:g}-{stop:g} {after['cpu_s'] - before['cpu_s']:.0f} "
                     f"{after['accepted'] - before['accepted']:.0f} {after['rejected'] - before['rejected']:.0f} "
                     f"{iterations:.0f} {per_point:.2f} {after['load_s'] - before['load_s']:.0f}")
    lines.append(f"cpu_s = {total['cpu_s'] + total['setup_s']:.0f}")
    lines.append(f"elapsed_s = {total['elapsed_s']:.0f}")
    lines.append(f"memory_gb = {total['memory_gb']:.2f}")
    lines.append(f"accepted = {total['accepted']:.0f}")
    lines.append(f"iterations = {total['iterations']:.0f}")
    lines.append(f"iterations_per_point = {total['iterations'] / total['points']:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop deck variants and their locked edges.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write a copy of bench/loop.sp and its configuration")
    deck.add_argument("out_dir")
    deck.add_argument("name")
    deck.add_argument("--step", type=float, default=100.0, help="largest time step, ps")
    deck.add_argument("--bypass", type=int, default=1)
    deck.add_argument("--period", type=float, default=5.0, help="reference period, ns")
    deck.add_argument("--options", default="", help="extra solver options, such as 'abstol=1e-10 vntol=1e-5'")
    show = commands.add_parser("edges", help="print the output edges after lock against the reference")
    show.add_argument("wavefile")
    show.add_argument("--enable-time", type=float)
    show.add_argument("--cycles", type=int, default=CYCLES)
    compare = commands.add_parser("compare", help="largest difference between the locked edges of two runs")
    compare.add_argument("wavefile")
    compare.add_argument("reference")
    compare.add_argument("--after", type=float, help="compare edges after this time only, ns (a locked start's "
                         "first cycle holds DRV's switch from the reference)")
    locked = commands.add_parser("locked", help="write a copy that starts in lock on the banks a run ended with")
    locked.add_argument("out_dir")
    locked.add_argument("name")
    locked.add_argument("settled_log")
    locked.add_argument("--step", type=float, default=20.0, help="largest time step, ps")
    locked.add_argument("--bypass", type=int, default=0)
    locked.add_argument("--f-offset-h", type=int, default=0)
    locked.add_argument("--f-offset-l", type=int, default=2)
    locked.add_argument("--options", default="", help="extra solver options, such as 'abstol=1e-10 vntol=1e-5'")
    locked.add_argument("--period", type=float, default=5.0, help="reference period, ns, of the settled run")
    bench = commands.add_parser("bench-deck", help="write the loop_locked bench's deck from the held sets of every corner")
    bench.add_argument("deck")
    bench.add_argument("sets")
    bench.add_argument("--step", type=float, required=True, help="largest time step, ps")
    bench.add_argument("--step-ff", type=float, help="largest time step at the fast corner, ps")
    bench.add_argument("--bypass", type=int, required=True)
    bench.add_argument("--options", default="", help="extra solver options")
    post = commands.add_parser("bench-post", help="count and correction figures of a loop_locked run in $SIGNOFF_DIR")
    post.add_argument("sets")
    profile = commands.add_parser("profile", help="run time, points and iterations between the profile stops")
    profile.add_argument("run_log")
    profile.add_argument("--stop", type=float, required=True, help="stop time of the run, ns")
    checks = commands.add_parser("locked-checks", help="count and correction checks of a locked start")
    checks.add_argument("run_dir")
    checks.add_argument("start_json")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "deck":
            write_deck(arguments.out_dir, arguments.name, arguments.step, arguments.bypass, arguments.period,
                       arguments.options)
        elif arguments.command == "edges":
            start, result = read_run(arguments.wavefile, arguments.enable_time, arguments.cycles)
            print(f"lock rises at {start * 1e9:.3f} ns")
            for direction in ("rise", "fall"):
                offsets = result[direction][1] * 1e12
                print(f"{direction}: {len(offsets)} edges, {offsets.min():+.1f} to {offsets.max():+.1f} ps")
        elif arguments.command == "locked":
            write_locked(arguments.out_dir, arguments.name, arguments.settled_log, arguments.step, arguments.bypass,
                         {"h": arguments.f_offset_h, "l": arguments.f_offset_l}, arguments.options, arguments.period)
        elif arguments.command == "bench-deck":
            write_bench_deck(arguments.deck, arguments.sets, arguments.step, arguments.bypass, arguments.options,
                             arguments.step_ff)
        elif arguments.command == "bench-post":
            run_dir, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
            if not run_dir or not corner:
                raise VariantError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
            print("\n".join(bench_post(arguments.sets, run_dir, corner)))
        elif arguments.command == "profile":
            try:
                log_text = Path(arguments.run_log).read_text(errors="replace")
            except OSError as error:
                raise VariantError(f"cannot read the run's log: {error}") from None
            print("\n".join(profile_lines(*run_profile(log_text), arguments.stop)))
        elif arguments.command == "locked-checks":
            run_dir = Path(arguments.run_dir)
            try:
                log_text = (run_dir / "run.log").read_text(errors="replace")
                start = json.loads(Path(arguments.start_json).read_text())
                start_sets, offsets = start["start"], start["offsets"]
            except (OSError, ValueError, KeyError) as error:
                raise VariantError(f"cannot read the run or its start: {error}") from None
            lines, passed = locked_checks(log_text, edges.read_wrdata(run_dir / "loop_wave.txt"), start_sets, offsets)
            print("\n".join(lines))
            return 0 if passed else 1
        else:
            after = None if arguments.after is None else arguments.after * 1e-9
            run = read_run(arguments.wavefile, after=after)[1]
            reference = read_run(arguments.reference, after=after)[1]
            print(f"largest_difference_ps = {largest_difference(run, reference) * 1e12:.2f}")
    except (VariantError, edges.WaveformError, edges.MeasurementError) as error:
        print(f"loop_variant: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
