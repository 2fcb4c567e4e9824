import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "core"))

import cosim_delay  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cosim_delay"


def test_known_row():
    line = cosim_delay.row("tt_025C_1v80", "known", str(CASES))
    assert line == ("tt_025C_1v80 known 0.424/0.354 0.801/0.443 0.932/0.336 0.394/0.330 "
                    "0.772/0.330 0.641/0.365")


def test_unparsed_arrival_fails():
    with pytest.raises(ValueError, match="d_repl_max"):
        cosim_delay.row("tt_025C_1v80", "garbled", str(CASES))


def test_missing_log_fails():
    with pytest.raises(OSError):
        cosim_delay.row("tt_025C_1v80", "absent", str(CASES))
