import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import fine_figures  # noqa: E402
import fine_path_deck  # noqa: E402

CASE = os.path.join(HERE, "cases", "fine_path_run.log")
SCRIPT = os.path.join(HERE, "..", "bench", "fine_figures.py")
PS = 1e-12

LINEAR = [10.0 * code for code in range(9)]
# steps of 14 ps, then 4 ps: the error (16 ps at code 4) differs from the worst step error (6 ps)
BOWED = [0, 14, 28, 42, 56, 60, 64, 68, 80]
# the last step is short, as with a late second bus
SHORT_LAST = [0, 10.5, 21, 31.5, 42, 52.5, 63, 73.5, 74]


def run_log(sweeps):
    """Delay lines as ngspice prints them: a sweep for each of ml, mh, dl and dh (linear unless given),
    and 500 ps in every other cycle of d."""
    cycles = [fine_path_deck.INDEX[code] for code in fine_path_deck.MIX_CODES]
    lines = []
    for n in range(len(fine_path_deck.CODES)):
        for name in ("dl", "dh", "ml", "mh"):
            if n in cycles:
                value = (600 + sweeps.get(name, LINEAR)[cycles.index(n)]) * PS
            elif name.startswith("d"):
                value = 500 * PS
            else:
                continue
            lines.append(f"{name}{n:<18} =  {value:.6e} targ=  1.0e-08 trig=  9.5e-09")
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS

def test_linear_sweep_has_no_error():
    values = fine_figures.figures(run_log({}))
    assert values["mix_error_ps"] == pytest.approx(0, abs=1e-6)
    assert values["mix_dnl_ps"] == pytest.approx(0, abs=1e-6)
    assert values["mix_step_ps"] == pytest.approx(10.0, abs=1e-6)


def test_error_and_worst_step_differ():
    values = fine_figures.figures(run_log({"ml": BOWED}))
    assert values["mix_error_ps"] == pytest.approx(16.0, abs=1e-6)
    assert values["mix_dnl_ps"] == pytest.approx(6.0, abs=1e-6)


def test_short_last_step_counts():
    # line from 0 to 74 ps: code 7 lies at 73.5 against 64.75
    values = fine_figures.figures(run_log({"ml": SHORT_LAST}))
    assert values["mix_error_ps"] == pytest.approx(8.75, abs=1e-6)
    assert values["mix_dnl_ps"] == pytest.approx(8.75, abs=1e-6)


@pytest.mark.parametrize("worse", ["ml", "mh"])
def test_worst_half_is_taken_in_either_order(worse):
    other = "mh" if worse == "ml" else "ml"
    values = fine_figures.figures(run_log({worse: BOWED, other: SHORT_LAST}))
    assert values["mix_error_ps"] == pytest.approx(16.0, abs=1e-6)
    assert values["mix_dnl_ps"] == pytest.approx(8.75, abs=1e-6)
    assert values["mix_step_ps"] == pytest.approx((10.0 + 74 / 8) / 2, abs=1e-6)


def test_pin_figures_come_from_the_ckdll_delays():
    values = fine_figures.figures(run_log({"dh": BOWED, "ml": SHORT_LAST}))
    assert values["mix_error_pin_ps"] == pytest.approx(16.0, abs=1e-6)
    assert values["mix_dnl_pin_ps"] == pytest.approx(6.0, abs=1e-6)
    assert values["mix_error_ps"] == pytest.approx(8.75, abs=1e-6)


def test_excerpt_of_a_schematic_run():
    # tt run with the first bench deck, whose sweep ran in cycles 5 (F = 0), 9 to 15 and 6 (next tap):
    # code 7 of the L half lies 10.04 ps above its line at ckdll
    with open(CASE) as handle:
        delays = fine_figures.parse_delays(handle.read())
    cycles = [5, 9, 10, 11, 12, 13, 14, 15, 6]
    error, worst_step, step = fine_figures.mixer_figures(fine_figures.mixer_sweep(delays, "dl", cycles))
    assert error == pytest.approx(10.04e-12, abs=0.01e-12)
    assert step == pytest.approx(10.34e-12, abs=0.01e-12)


# BAD INPUT

def test_missing_delay_fails():
    text = run_log({})
    cycle = fine_path_deck.INDEX[(3, 5)]
    text = "\n".join(line for line in text.splitlines() if not line.startswith(f"dh{cycle} "))
    with pytest.raises(fine_figures.MeasurementError, match="no delay"):
        fine_figures.figures(text)


def test_garbled_delay_fails():
    lines = run_log({}).splitlines()
    cycle = fine_path_deck.INDEX[(4, 0)]
    lines = [line.replace("=  6.8", "=  6,8") if line.startswith(f"dl{cycle} ") else line for line in lines]
    text = "\n".join(lines)
    assert "6,8" in text
    with pytest.raises(fine_figures.MeasurementError):
        fine_figures.figures(text)


def test_repeated_delay_fails():
    text = run_log({})
    with pytest.raises(fine_figures.MeasurementError, match="twice"):
        fine_figures.figures(text + text.splitlines()[0] + "\n")


def test_reversed_sweep_fails():
    reversed_sweep = [80 - value for value in LINEAR]
    with pytest.raises(fine_figures.MeasurementError, match="not later"):
        fine_figures.figures(run_log({"mh": reversed_sweep}))


def test_failed_measure_lines_are_not_delays():
    text = " meas tran dl9 trig v(pick_l) val=9.000000e-01 rise=1 td=79.70n targ v(ckdll) failed!\n"
    assert fine_figures.parse_delays(text) == {}


# SCRIPT

def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(run_log({"ml": BOWED}))
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    assert "mix_error_ps = 16.00" in result.stdout.splitlines()


def test_script_fails_without_run_log(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "mix_error_ps" not in result.stdout


def test_configuration_lists_the_deck_searches():
    import tomllib
    with open(os.path.join(HERE, "..", "signoff", "estrel.toml"), "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert benches["fine_path"]["may_fail"] == fine_path_deck.may_fail()
