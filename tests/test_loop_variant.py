import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, HERE)
import edges  # noqa: E402
import loop_variant  # noqa: E402
from test_edges import PERIOD, PS, VDD, clock, interleave, reference_edges, sample_grid, write_wrdata  # noqa: E402
from test_loop_figures import CYCLES, loop_run  # noqa: E402

SCRIPT = os.path.join(ROOT, "bench", "loop_variant.py")
DECK = Path(ROOT, "bench", "loop.sp").read_text()


# DECK COPIES

def test_deck_settings_replaced():
    deck = loop_variant.edit_deck(DECK, step_ps=20, bypass=0)
    assert ".tran 5p {stop_time} 0 20p uic" in deck
    assert ".options xtrtol=7 klu bypass=0" in deck
    assert "100p uic" not in deck and "bypass=1" not in deck
    assert len(deck.splitlines()) == len(DECK.splitlines())


def test_deck_step_of_the_fast_corner():
    deck = loop_variant.edit_deck(DECK, step_ps=10, bypass=1, step_ff_ps=8)
    assert ".param largest_step={vdd > 1.85 ? 8p : 10p}\n.tran 5p {stop_time} 0 {largest_step} uic" in deck
    with pytest.raises(loop_variant.VariantError):
        loop_variant.edit_deck(DECK, step_ps=10, step_ff_ps=150)


def test_deck_period_scales_stop_time():
    deck = loop_variant.edit_deck(DECK, period_ns=1e3 / 110)
    assert ".param period=9.09091n" in deck
    assert ".param stop_time=187.273n" in deck


@pytest.mark.parametrize("step, bypass, period", [(120, 1, 5), (0, 1, 5), (20, 2, 5), (20, 0, 4)])
def test_deck_settings_out_of_range_fail(step, bypass, period):
    with pytest.raises(loop_variant.VariantError):
        loop_variant.edit_deck(DECK, step, bypass, period)


def test_deck_without_its_lines_fails():
    with pytest.raises(loop_variant.VariantError):
        loop_variant.edit_deck(DECK.replace(".options xtrtol=7 klu bypass=1", ".options klu"))
    with pytest.raises(loop_variant.VariantError):
        loop_variant.edit_deck(DECK + DECK)


# LOCKED EDGES

def test_locked_edges_known(tmp_path):
    path = tmp_path / "loop.txt"
    enable = loop_run(path, rise_offset=12, fall_offset=-25)
    start, result = loop_variant.read_run(path, enable, CYCLES)
    assert result["rise"][1] == pytest.approx(np.full(result["rise"][1].size, 12e-12), abs=0.1e-12)
    assert result["fall"][1] == pytest.approx(np.full(result["fall"][1].size, -25e-12), abs=0.1e-12)
    assert result["rise"][1].size >= 6


@pytest.mark.parametrize("first, second, expected", [((12, -25), (15, -20), 5), ((15, -20), (12, -25), 5),
                                                     ((12, -25), (4, -24), 8), ((4, -24), (12, -25), 8)])
def test_largest_difference_both_orders(tmp_path, first, second, expected):
    enable_a = loop_run(tmp_path / "a.txt", rise_offset=first[0], fall_offset=first[1])
    enable_b = loop_run(tmp_path / "b.txt", rise_offset=second[0], fall_offset=second[1])
    run = loop_variant.read_run(tmp_path / "a.txt", enable_a, CYCLES)[1]
    reference = loop_variant.read_run(tmp_path / "b.txt", enable_b, CYCLES)[1]
    assert loop_variant.largest_difference(run, reference) == pytest.approx(expected * PS, abs=0.1 * PS)


def test_largest_difference_single_late_edge(tmp_path):
    enable_a = loop_run(tmp_path / "a.txt")
    enable_b = loop_run(tmp_path / "b.txt", late=30)
    run = loop_variant.read_run(tmp_path / "a.txt", enable_a, CYCLES)[1]
    reference = loop_variant.read_run(tmp_path / "b.txt", enable_b, CYCLES)[1]
    assert loop_variant.largest_difference(run, reference) == pytest.approx(30 * PS, abs=0.1 * PS)
    assert loop_variant.largest_difference(reference, run) == pytest.approx(30 * PS, abs=0.1 * PS)


def test_no_lock_fails(tmp_path):
    enable = loop_run(tmp_path / "a.txt", lock=False)
    with pytest.raises(loop_variant.VariantError):
        loop_variant.read_run(tmp_path / "a.txt", enable, CYCLES)


def test_runs_without_shared_edges_fail():
    shifted = {direction: (np.array([1e-9, 6e-9]), np.zeros(2)) for direction in ("rise", "fall")}
    other = {direction: (np.array([2e-9, 7e-9]), np.zeros(2)) for direction in ("rise", "fall")}
    with pytest.raises(loop_variant.VariantError):
        loop_variant.largest_difference(shifted, other)


def test_compare_command_line(tmp_path):
    loop_run(tmp_path / "a.txt")
    loop_run(tmp_path / "b.txt", late=30)
    result = subprocess.run([sys.executable, SCRIPT, "compare", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "largest_difference_ps = 30.00"


def test_garbled_and_missing_wave_fail(tmp_path):
    (tmp_path / "bad.txt").write_text("time v(ckref)\n0 0\n1e-9 zero\n")
    for path in (tmp_path / "bad.txt", tmp_path / "absent.txt"):
        result = subprocess.run([sys.executable, SCRIPT, "edges", str(path)], capture_output=True, text=True,
                                timeout=60)
        assert result.returncode == 1 and "loop_variant:" in result.stderr and not result.stdout


# LOCKED START

BANK_LINES = """loop_logic: bank_h periods 3 phase 2 period 0 tap 000100 d 3 f 0 valid 0 at 41000 ps
loop_logic: bank_h periods 3 phase 2 period 0 tap 000100 d 3 f 4 valid 1 at 51000 ps
loop_logic: bank_l periods 4 phase 3 period 1 tap 011001 d 2 f 1 valid 1 at 52000 ps
loop_logic: bank_l periods 4 phase 3 period 1 tap 011001 d 2 f 3 valid 1 at 57000 ps
"""


def test_settled_sets_take_last_valid_bank():
    sets = loop_variant.settled_sets(BANK_LINES)
    assert sets == {"h": {"periods": 3, "phase": 2, "period": 0, "tap": 4, "d": 3, "f": 4},
                    "l": {"periods": 4, "phase": 3, "period": 1, "tap": 25, "d": 2, "f": 3}}


@pytest.mark.parametrize("text", ["", BANK_LINES.replace("bank_l", "bank_x"),
                                  BANK_LINES.replace("valid 1 at 51000", "valid x at 51000")])
def test_settled_sets_missing_half_fails(text):
    with pytest.raises(loop_variant.VariantError):
        loop_variant.settled_sets(text)


def test_locked_deck_arguments():
    start = loop_variant.locked_start(loop_variant.settled_sets(BANK_LINES), {"h": 0, "l": 2})
    assert start["l"]["f"] == 5 and start["h"]["f"] == 4
    deck = loop_variant.edit_locked(loop_variant.edit_deck(DECK, 20, 0), start)
    assert '"+locked_edge=1", "+refresh_count=7", "+write0=0"' in deck
    assert '"+tap_l=25", "+d_l=2", "+f_l=5"]' in deck
    assert ".param stop_time=52.5n" in deck
    assert "--cycles 10 --phase-cycles 2 --power-cycles 3 10 --figures phase_error_ps power_mw runt_pulses" in deck
    assert "rise=1 td=1n" in deck and "td=5n" not in deck
    assert deck.count("stop when time = ") == 16 and deck.count("  resume\n") == 1
    assert "stop when time = 50n" in deck and "if profile_stops >= 16" in deck and "< 52.4n" in deck
    assert "corner_sets" not in deck


def test_locked_deck_at_another_period(tmp_path):
    (tmp_path / "settled.log").write_text(BANK_LINES)
    loop_variant.write_locked(tmp_path, "locked", tmp_path / "settled.log", 20, 0, {"h": 0, "l": 2},
                              "abstol=1e-10 vntol=1e-5", 1e3 / 180)
    deck = (tmp_path / "locked.sp").read_text()
    assert ".param period=5.55556n" in deck and ".param stop_time=58.3333n" in deck
    assert deck.count(".param stop_time=") == 1 and "< 58.2333n" in deck
    assert ".options xtrtol=7 klu bypass=0 abstol=1e-10 vntol=1e-5" in deck


def test_locked_deck_without_profile():
    start = loop_variant.locked_start(loop_variant.settled_sets(BANK_LINES), {"h": 0, "l": 2})
    deck = loop_variant.edit_locked(loop_variant.edit_deck(DECK, 20, 0), start, profile=())
    assert "stop when" not in deck and "\nrun\n" in deck


def test_locked_offset_off_the_range_fails():
    with pytest.raises(loop_variant.VariantError):
        loop_variant.locked_start(loop_variant.settled_sets(BANK_LINES), {"h": 4, "l": 0})


def locked_run(tmp_path, rise_before=45, rise_after=23, f_after=3, miss=False):
    """Log and waves of a locked start at 11.331 ns, L's F 5 then f_after from 43.3 ns."""
    rises, falls = reference_edges(16, duty=0.5)
    bank = 43.3e-9
    out_rise = rises + np.where(rises < bank, rise_before, rise_after) * PS
    out_fall = falls - 5 * PS
    t = sample_grid(rises[-1] + 2e-9, seed=3, fine=4e-12, coarse=12e-12)
    columns = [clock(t, interleave(rises, falls)), clock(t, interleave(out_rise, out_fall)), np.full(t.shape, VDD)]
    write_wrdata(tmp_path / "loop_wave.txt", t, columns, ["v(ckref)", "v(ckdll)", "v(vdd)"], True)
    log = ["loop_logic: locked start at 11331 ps",
           "loop_logic: bank_h periods 3 phase 2 period 0 tap 000100 d 3 f 4 valid 1 at 11331 ps",
           "loop_logic: bank_l periods 4 phase 3 period 1 tap 011001 d 2 f 5 valid 1 at 11331 ps"]
    for cycle in range(12):
        held = 27
        position = 26 if miss and cycle == 6 else held
        log.append(f"loop_logic: window_l position {position} held {held} usable 1 fired 1 at {12302 + 5000 * cycle} ps")
        log.append(f"loop_logic: window_h position 20 held 20 usable 1 fired 1 at {14802 + 5000 * cycle} ps")
    log.append(f"loop_logic: bank_l periods 4 phase 3 period 1 tap 011001 d 2 f {f_after} valid 1 at 43300 ps")
    (tmp_path / "run.log").write_text("\n".join(sorted(log, key=lambda line: int(line.split()[-2]))) + "\n")
    start = {"h": {"f": 4}, "l": {"f": 5}}
    return (tmp_path / "run.log").read_text(), edges.read_wrdata(tmp_path / "loop_wave.txt"), start


def test_locked_checks_right_correction(tmp_path):
    log, waves, start = locked_run(tmp_path)
    lines, passed = loop_variant.locked_checks(log, waves, start, {"h": 0, "l": 2})
    values = dict(line.split(" = ") for line in lines)
    assert passed
    assert values["count_windows"] == "22" and values["count_misses"] == "0"
    assert float(values["rise_before_ps"]) == pytest.approx(45, abs=0.1)
    assert float(values["rise_after_ps"]) == pytest.approx(23, abs=0.1)
    assert float(values["fall_after_ps"]) == pytest.approx(-5, abs=0.1)
    assert values["f_step_l"] == "-2" and values["correction_errors"] == "0"


@pytest.mark.parametrize("kwargs", [{"f_after": 7}, {"rise_after": 60}, {"rise_before": 10, "rise_after": 23},
                                    {"miss": True}])
def test_locked_checks_wrong_correction_or_count(tmp_path, kwargs):
    log, waves, start = locked_run(tmp_path, **kwargs)
    lines, passed = loop_variant.locked_checks(log, waves, start, {"h": 0, "l": 2})
    assert not passed


def test_locked_checks_missing_start_or_change_fail(tmp_path):
    log, waves, start = locked_run(tmp_path)
    with pytest.raises(loop_variant.VariantError):
        loop_variant.locked_checks(log.replace("locked start", "start"), waves, start, {"h": 0, "l": 2})
    log, waves, start = locked_run(tmp_path, f_after=5)
    with pytest.raises(loop_variant.VariantError):
        loop_variant.locked_checks(log, waves, start, {"h": 0, "l": 2})


def test_locked_checks_command_line_missing_run(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "locked-checks", str(tmp_path), str(tmp_path / "none.json")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "loop_variant:" in result.stderr


# SHIM

def run_shim(tmp_path, plusargs):
    sources = [os.path.join(HERE, "cases", "loop_locked", "locked_start_tb.sv")] + [
        os.path.join(ROOT, name) for name in ("bench/cosim/loop_logic_cosim.sv", "bench/cosim/ctrl_host.sv",
                                              "rtl/estrel_ctrl.sv", "rtl/core/half_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp")] + sources, check=True,
                   capture_output=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")] + plusargs, capture_output=True, text=True,
                          timeout=120).stdout


SHIM_ARGS = ["+locked_edge=2", "+refresh_count=7", "+write0=0",
             "+periods_h=3", "+phase_h=2", "+period_h=0", "+tap_h=4", "+d_h=3", "+f_h=6",
             "+periods_l=4", "+phase_l=3", "+period_l=1", "+tap_l=25", "+d_l=3", "+f_l=2"]


@pytest.mark.parametrize("edge, start", [(1, 1331), (2, 11331)])
def test_shim_locked_start_refreshes_toward_the_replicas(tmp_path, edge, start):
    out = run_shim(tmp_path, [f"+locked_edge={edge}"] + SHIM_ARGS[1:])
    assert f"loop_logic: locked start at {start} ps" in out
    assert "failures = 0" in out, out


def corner_arguments(corner):
    return [f"{argument.split('=')[0]}_{corner}={argument.split('=')[1]}" for argument in SHIM_ARGS[3:]]


@pytest.mark.parametrize("reset, corner", [(240, "ss"), (390, "ff"), (540, "tt")])
def test_shim_takes_the_sets_of_the_corner_by_reset_time(tmp_path, reset, corner):
    others = [name for name in ("ss", "ff", "tt") if name != corner]
    wrong = [argument.replace("+f_h_" + others[0] + "=6", "+f_h_" + others[0] + "=0")
             for argument in corner_arguments(others[0])]
    out = run_shim(tmp_path, ["+locked_edge=1", "+refresh_count=7", "+write0=0", "+corner_sets", f"+reset_ps={reset}"]
                   + corner_arguments(corner) + wrong)
    assert f"loop_logic: sets of corner {corner}, reset released at {reset} ps" in out
    assert "failures = 0" in out, out


def test_shim_corner_sets_missing_fails(tmp_path):
    out = run_shim(tmp_path, ["+locked_edge=1", "+refresh_count=7", "+write0=0", "+corner_sets", "+reset_ps=540"]
                   + corner_arguments("ss"))
    assert "locked start needs +periods_h_tt" in out and "locked start at" not in out


def test_shim_locked_start_needs_every_set(tmp_path):
    out = run_shim(tmp_path, [arg for arg in SHIM_ARGS if not arg.startswith("+d_h")])
    assert "locked start needs +d_h" in out and "locked start at" not in out


# HELD SETS AND BENCH DECK

SETS = """[tt_025C_1v80]
run = "reference at tt"
h = {periods = 4, phase = 1, period = 1, tap = 10, d = 1, f = 4}
l = {periods = 4, phase = 1, period = 1, tap = 10, d = 0, f = 0}

[ss_n40C_1v71]
run = "reference at ss"
h = {periods = 3, phase = 2, period = 0, tap = 4, d = 3, f = 4}
l = {periods = 4, phase = 3, period = 1, tap = 25, d = 2, f = 3}

[ff_125C_1v89]
run = "reference at ff"
h = {periods = 5, phase = 0, period = 2, tap = 33, d = 0, f = 7}
l = {periods = 5, phase = 4, period = 2, tap = 48, d = 1, f = 5}
"""


def test_sets_known(tmp_path):
    (tmp_path / "sets.toml").write_text(SETS)
    sets = loop_variant.read_sets(tmp_path / "sets.toml")
    assert sets["ss_n40C_1v71"]["l"] == {"periods": 4, "phase": 3, "period": 1, "tap": 25, "d": 2, "f": 3}
    assert sets["ff_125C_1v89"]["h"]["tap"] == 33 and sets["tt_025C_1v80"]["h"]["d"] == 1


@pytest.mark.parametrize("edit", [lambda text: text.split("[ff_125C_1v89]")[0],
                                  lambda text: text.replace('run = "reference at ss"', 'run = ""'),
                                  lambda text: text.replace("tap = 48", "tap = 64"),
                                  lambda text: text.replace("d = 3, f = 4}", "d = 3}"),
                                  lambda text: text.replace("f = 5}", "f = 5.0}"),
                                  lambda text: text.replace("[tt_025C_1v80]", "[tt_025C_1v80")])
def test_sets_garbled_or_missing_fail(tmp_path, edit):
    (tmp_path / "sets.toml").write_text(edit(SETS))
    with pytest.raises(loop_variant.VariantError):
        loop_variant.read_sets(tmp_path / "sets.toml")
    with pytest.raises(loop_variant.VariantError):
        loop_variant.read_sets(tmp_path / "absent.toml")


def test_bench_deck_holds_every_corner(tmp_path):
    (tmp_path / "sets.toml").write_text(SETS)
    loop_variant.write_bench_deck(tmp_path / "deck" / "loop_locked.sp", tmp_path / "sets.toml", 20, 1)
    deck = (tmp_path / "deck" / "loop_locked.sp").read_text()
    assert '"+write0=0", "+corner_sets", "+periods_h_tt=4"' in deck
    assert '"+f_l_tt=2"' in deck and '"+f_l_ss=5"' in deck and '"+f_l_ff=7"' in deck and '"+tap_h_ff=33"' in deck
    assert "pwl(0 0 {reset_at} 0 {reset_end} {vdd})" in deck and "0.5n 0 0.55n" not in deck
    assert ".options xtrtol=7 klu bypass=1" in deck and ".tran 5p {stop_time} 0 20p uic" in deck
    assert "corner_vdd" not in deck


NO_SS = SETS.split("[ss_n40C_1v71]")[0] + """[ss_n40C_1v71]
run = "reference at ss"
none = "no valid H bank"

[ff_125C_1v89]""" + SETS.split("[ff_125C_1v89]")[1]


def test_bench_deck_skips_a_corner_without_sets(tmp_path):
    (tmp_path / "sets.toml").write_text(NO_SS)
    assert loop_variant.read_sets(tmp_path / "sets.toml")["ss_n40C_1v71"] is None
    loop_variant.write_bench_deck(tmp_path / "loop_locked.sp", tmp_path / "sets.toml", 20, 0)
    deck = (tmp_path / "loop_locked.sp").read_text()
    assert '"+f_l_tt=2"' in deck and '"+f_l_ff=7"' in deck and "_ss=" not in deck
    run_at = deck.index("\nrun\n")
    assert deck.index("if corner_vdd < 1.75\n") > run_at and "quit 1" in deck and "corner_vdd > 1.85" not in deck
    with pytest.raises(loop_variant.VariantError, match="not run there"):
        loop_variant.bench_post(tmp_path / "sets.toml", tmp_path, "ss_n40C_1v71")


@pytest.mark.parametrize("corner, condition", [("tt", "if corner_vdd >= 1.75 & corner_vdd <= 1.85\n"),
                                               ("ff", "if corner_vdd > 1.85\n")])
def test_bench_deck_stops_each_corner_without_sets(tmp_path, corner, condition):
    head, tail = SETS.split(f"run = \"reference at {corner}\"\n")
    tail = tail.split("\n", 2)[2]
    (tmp_path / "sets.toml").write_text(head + f'run = "reference at {corner}"\nnone = "none"\n' + tail)
    loop_variant.write_bench_deck(tmp_path / "loop_locked.sp", tmp_path / "sets.toml", 20, 0)
    deck = (tmp_path / "loop_locked.sp").read_text()
    assert deck.count("if corner_vdd") == 1 and condition in deck and f"_{corner}=" not in deck
    assert f'echo "loop_locked: no held sets at {corner}_' in deck


@pytest.mark.parametrize("edit", [lambda text: text.replace('none = "no valid H bank"', 'none = ""'),
                                  lambda text: text.replace('none = "no valid H bank"',
                                                            'none = "no valid H bank"\nh = {periods = 1}')])
def test_sets_garbled_none_fails(tmp_path, edit):
    (tmp_path / "sets.toml").write_text(edit(NO_SS))
    with pytest.raises(loop_variant.VariantError):
        loop_variant.read_sets(tmp_path / "sets.toml")


def test_bench_deck_without_any_sets_fails(tmp_path):
    text = NO_SS
    for corner in ("tt", "ff"):
        head, tail = text.split(f"run = \"reference at {corner}\"\n")
        tail = tail.split("\n", 2)[2]
        text = head + f'run = "reference at {corner}"\nnone = "none"\n' + tail
    (tmp_path / "sets.toml").write_text(text)
    with pytest.raises(loop_variant.VariantError):
        loop_variant.write_bench_deck(tmp_path / "loop_locked.sp", tmp_path / "sets.toml", 20, 0)


def test_bench_deck_offset_off_the_range_fails(tmp_path):
    (tmp_path / "sets.toml").write_text(SETS.replace("d = 1, f = 5}", "d = 1, f = 6}"))
    with pytest.raises(loop_variant.VariantError):
        loop_variant.write_bench_deck(tmp_path / "loop_locked.sp", tmp_path / "sets.toml", 20, 1)


def test_bench_post_figures(tmp_path):
    log, _, _ = locked_run(tmp_path)
    sets = SETS.replace("d = 2, f = 3}", "d = 2, f = 3}")
    (tmp_path / "sets.toml").write_text(sets)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss_n40C_1v71")
    result = subprocess.run([sys.executable, SCRIPT, "bench-post", str(tmp_path / "sets.toml")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert values["count_misses"] == "0" and values["correction_errors"] == "0" and values["f_step_l"] == "-2"


def test_bench_post_wrong_corner_or_missing_run_fails(tmp_path):
    (tmp_path / "sets.toml").write_text(SETS)
    for corner, folder in (("xx_000C_0v00", tmp_path), ("ss_n40C_1v71", tmp_path / "none")):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
        result = subprocess.run([sys.executable, SCRIPT, "bench-post", str(tmp_path / "sets.toml")], env=environment,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 1 and "loop_variant:" in result.stderr and not result.stdout
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT, "bench-post", str(tmp_path / "sets.toml")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1


# RUN TIME PROFILE

def rusage_text(cpu, iterations, points, accepted, rejected, load):
    return (f"Total analysis time (seconds) = {cpu}\n\nTransient iterations = {iterations}\n\n"
            f"Transient timepoints = {points}\n\nAccepted timepoints = {accepted}\n\n"
            f"Rejected timepoints = {rejected}\n\nMatrix load time = {load}\n")


def profile_log(second_iterations=900):
    return ("loop_profile at 1E-09 s\n" + rusage_text(100, 1000, 50, 48, 2, 80)
            + "doAnalyses: pause requested\nloop_profile at 3.000000e-09 s\n"
            + rusage_text(130, second_iterations, 150, 148, 2, 100)
            + "No. of Data Rows : 300\nTotal elapsed time (seconds) = 200.5 \nMaximum ngspice program size = 5440.473 MB.\n"
            + "Netlist loading time = 1.5\nSubckt and Param expansion time = 30\nNetlist parsing time = 8.5\n"
            + "Total iterations = 2000\n" + rusage_text(170.2, 2000, 300, 296, 4, 130))


def test_profile_known():
    rows, total = loop_variant.run_profile(profile_log(1500))
    lines = loop_variant.profile_lines(rows, total, 5)
    assert lines[1] == "0-1 100 48 2 1000 20.00 80"
    assert lines[2] == "1-3 30 100 0 500 5.00 20"
    assert lines[3] == "3-5 40 148 2 500 3.33 30"
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert values == {"cpu_s": "210", "elapsed_s": "200", "memory_gb": "5.44", "accepted": "296",
                      "iterations": "2000", "iterations_per_point": "6.67"}
    earlier = profile_log(1500).replace("1E-09 s", "1n").replace("3.000000e-09 s", "3n")
    assert loop_variant.profile_lines(*loop_variant.run_profile(earlier), 5) == lines


@pytest.mark.parametrize("text", [profile_log().replace("Matrix load time = 100\n", ""),
                                  profile_log().split("No. of Data Rows")[0],
                                  profile_log().replace("Maximum ngspice program size", "Program size"),
                                  profile_log(second_iterations=900),
                                  profile_log().replace("Accepted timepoints = 296", "Accepted timepoints = many")])
def test_profile_garbled_or_missing_fails(text):
    with pytest.raises(loop_variant.VariantError):
        loop_variant.run_profile(text)


def test_profile_command_line_missing_log(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "profile", str(tmp_path / "run.log"), "--stop", "52.5"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "loop_variant:" in result.stderr


def test_compare_after_skips_the_earlier_edges(tmp_path):
    loop_run(tmp_path / "a.txt")
    loop_run(tmp_path / "b.txt", late=30)
    late_edge = reference_edges(CYCLES + 4)[1][9]
    for after, expected in ((late_edge - 1e-9, "30.00"), (late_edge + 1e-9, "0.00")):
        result = subprocess.run([sys.executable, SCRIPT, "compare", str(tmp_path / "a.txt"), str(tmp_path / "b.txt"),
                                 "--after", f"{after * 1e9:.3f}"], capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip() == f"largest_difference_ps = {expected}"


@pytest.mark.parametrize("text", ["abstol=1e-10 vntol=1e-5", "method=gear", ""])
def test_solver_options_taken(text):
    deck = loop_variant.edit_deck(DECK, 20, 1, options=text)
    assert (".options xtrtol=7 klu bypass=1 " + text).strip() in deck


@pytest.mark.parametrize("text", ["itl4=20", "abstol", "abstol=-1", "abstol=small", "method=euler", "vntol=0"])
def test_solver_options_refused(text):
    with pytest.raises(loop_variant.VariantError):
        loop_variant.edit_deck(DECK, 20, 1, options=text)
