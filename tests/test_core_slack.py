import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "core"))

import slack  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(*logs):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "core" / "slack.py"), *logs],
                          capture_output=True, text=True)


def test_known_slacks():
    slacks = slack.worst_slacks((CASES / "core_sta_met.log").read_text())
    assert slacks == {"max": 0.412, "min": 0.095}


def test_met_corner_passes_and_prints_both():
    result = run(f"slow={CASES / 'core_sta_met.log'}")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_slow = 0.412", "hold_slack_slow = 0.095"]


def test_negative_setup_fails_in_either_order():
    miss = f"slow={CASES / 'core_sta_setup_miss.log'}"
    met = f"fast={CASES / 'core_sta_met.log'}"
    for order in ((miss, met), (met, miss)):
        result = run(*order)
        assert result.returncode == 1
        assert "setup_slack_slow = -0.497" in result.stdout


def test_garbled_or_missing_log_fails():
    assert run(f"slow={CASES / 'core_sta_garbled.log'}").returncode == 1
    result = run(f"slow={CASES / 'no_such.log'}")
    assert result.returncode == 1 and " = " not in result.stdout
