#!/usr/bin/env python3
import argparse
import json
import re
import sys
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

# LOCKED START
# The logic is set in lock on the second clk_half edge after reset (11.3 ns at 200 MHz), after the
# powered DLL has idled one clk_half cycle as in the CI deck. The refresh count makes the load come
# on the next rising edge, and the bank takes the refreshed set about 4.5 reference cycles later.
LOCKED_EDGE = 2
LOCKED_REFRESH = 7
LOCKED_CYCLES = 12
LOCKED_STOP = "74n"
LOCKED_PHASE_CYCLES = 4
LOCKED_POWER_CYCLES = (11, 12)
BEFORE_CYCLES = (2, 6)     # cycles after the start that run the moved F, before any bank change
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


def edit_deck(deck, step_ps=100.0, bypass=1, period_ns=5.0):
    if not 0 < step_ps * 1e-12 < COSIM_DELAY:
        raise VariantError(f"largest step {step_ps} ps must lie below d_cosim's 120 ps output delay")
    if bypass not in (0, 1):
        raise VariantError(f"bypass must be 0 or 1, not {bypass}")
    if not 5.0 <= period_ns <= 10.0:
        raise VariantError(f"reference period {period_ns} ns lies outside 5 to 10 ns")

    deck = replace_once(deck, TRAN, f".tran 5p {{stop_time}} 0 {step_ps:g}p uic")
    deck = replace_once(deck, OPTIONS, f".options xtrtol=7 klu bypass={bypass}")
    if period_ns != 5.0:
        # Enable and lock come later in time at a longer period, so the run keeps its cycle count.
        deck = replace_once(deck, PERIOD, f".param period={period_ns:g}n")
        deck = replace_once(deck, STOP, f".param stop_time={103 * period_ns / 5:g}n")
    return deck


def write_deck(out_dir, name, step_ps, bypass, period_ns):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    deck = edit_deck((ROOT / "bench/loop.sp").read_text(), step_ps, bypass, period_ns)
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


def edit_locked(deck, start):
    arguments = [f"+locked_edge={LOCKED_EDGE}", f"+refresh_count={LOCKED_REFRESH}", "+write0=0"]
    for side in "hl":
        arguments += [f"+{key}_{side}={start[side][key]}" for key in ("periods", "phase", "period", "tap", "d", "f")]
    quoted = ", ".join(f'"{argument}"' for argument in arguments)
    deck = replace_once(deck, SIM_ARGS, SIM_ARGS[:-1] + ", " + quoted + "]")
    deck = replace_once(deck, STOP, f".param stop_time={LOCKED_STOP}")
    figures = (f"--cycles {LOCKED_CYCLES} --phase-cycles {LOCKED_PHASE_CYCLES} "
               f"--power-cycles {LOCKED_POWER_CYCLES[0]} {LOCKED_POWER_CYCLES[1]} "
               "--figures phase_error_ps power_mw runt_pulses")
    return replace_once(deck, SHELL_CYCLES, figures)


def write_locked(out_dir, name, settled_log, step_ps, bypass, offsets):
    settled = settled_sets(Path(settled_log).read_text(errors="replace"))
    start = locked_start(settled, offsets)
    write_deck(out_dir, name, step_ps, bypass, 5.0)
    deck_path = Path(out_dir) / f"{name}.sp"
    deck_path.write_text(edit_locked(deck_path.read_text(), start))
    (Path(out_dir) / f"{name}.json").write_text(json.dumps(
        {"settled": settled, "start": start, "offsets": offsets, "from": str(settled_log)}, indent=1) + "\n")


# LOCKED EDGES

def locked_edges(time, ckref, ckdll, lock, level, enable_time=None, cycles=CYCLES):
    """Offsets (s) of every output edge from lock to the window's end, rising and falling apart."""
    lock_rise = edges.crossings(time, lock, level, "rise")
    if enable_time is not None:
        lock_rise = lock_rise[lock_rise > enable_time]
    if len(lock_rise) == 0:
        raise VariantError("lock never rises")
    ref_rise = edges.crossings(time, ckref, level, "rise")
    start = lock_rise[0]
    half = edges.period(ref_rise) / 2
    stop = time[-1] - half / 2
    if enable_time is not None:
        stop = min(stop, edges.cycle_edges(ref_rise, enable_time, cycles)[-1])
    result = {}
    for direction in ("rise", "fall"):
        result[direction] = edge_offsets(time, ckref, ckdll, level, direction, start, stop)
    return start, result


def read_run(path, enable_time=None, cycles=CYCLES):
    waves = edges.read_wrdata(path)
    supply = waves.column("v(vdd)")
    level = float(np.median(supply)) / 2
    return locked_edges(waves.time, waves.column("v(ckref)"), waves.column("v(ckdll)"),
                        waves.column("v(lock)"), level, enable_time, cycles)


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
    lines.append(f"correction = {'right' if right else 'wrong'}")
    return lines, misses == 0 and right


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop deck variants and their locked edges.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write a copy of bench/loop.sp and its configuration")
    deck.add_argument("out_dir")
    deck.add_argument("name")
    deck.add_argument("--step", type=float, default=100.0, help="largest time step, ps")
    deck.add_argument("--bypass", type=int, default=1)
    deck.add_argument("--period", type=float, default=5.0, help="reference period, ns")
    show = commands.add_parser("edges", help="print the output edges after lock against the reference")
    show.add_argument("wavefile")
    show.add_argument("--enable-time", type=float)
    show.add_argument("--cycles", type=int, default=CYCLES)
    compare = commands.add_parser("compare", help="largest difference between the locked edges of two runs")
    compare.add_argument("wavefile")
    compare.add_argument("reference")
    locked = commands.add_parser("locked", help="write a copy that starts in lock on the banks a run ended with")
    locked.add_argument("out_dir")
    locked.add_argument("name")
    locked.add_argument("settled_log")
    locked.add_argument("--step", type=float, default=20.0, help="largest time step, ps")
    locked.add_argument("--bypass", type=int, default=0)
    locked.add_argument("--f-offset-h", type=int, default=0)
    locked.add_argument("--f-offset-l", type=int, default=2)
    checks = commands.add_parser("locked-checks", help="count and correction checks of a locked start")
    checks.add_argument("run_dir")
    checks.add_argument("start_json")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "deck":
            write_deck(arguments.out_dir, arguments.name, arguments.step, arguments.bypass, arguments.period)
        elif arguments.command == "edges":
            start, result = read_run(arguments.wavefile, arguments.enable_time, arguments.cycles)
            print(f"lock rises at {start * 1e9:.3f} ns")
            for direction in ("rise", "fall"):
                offsets = result[direction][1] * 1e12
                print(f"{direction}: {len(offsets)} edges, {offsets.min():+.1f} to {offsets.max():+.1f} ps")
        elif arguments.command == "locked":
            write_locked(arguments.out_dir, arguments.name, arguments.settled_log, arguments.step, arguments.bypass,
                         {"h": arguments.f_offset_h, "l": arguments.f_offset_l})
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
            run = read_run(arguments.wavefile)[1]
            reference = read_run(arguments.reference)[1]
            print(f"largest_difference_ps = {largest_difference(run, reference) * 1e12:.2f}")
    except (VariantError, edges.WaveformError, edges.MeasurementError) as error:
        print(f"loop_variant: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
