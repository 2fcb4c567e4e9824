import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GROUPS = ("live", "repl", "flags", "bank", "ctrl", "bypass")
CORNERS = ("tt_025C_1v80", "ss_n40C_1v71", "ff_125C_1v89")
MODEL = re.compile(r"^\.model delay_(\w+) d_buffer\(rise_delay=\{vdd < 1\.75 \? ([\d.]+)n : \(vdd > 1\.85 \? ([\d.]+)n : ([\d.]+)n\)\}\n"
                   r"\+ fall_delay=\{vdd < 1\.75 \? \2n : \(vdd > 1\.85 \? \3n : \4n\)\}\)$", re.M)


def table():
    rows = {}
    for line in (ROOT / "flow/core/cosim_delay.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        rows[fields[0]] = {group: float(pair.split("/")[0]) for group, pair in zip(GROUPS, fields[2:], strict=True)}
    return rows


def deck():
    found = {}
    for name, ss, ff, tt in MODEL.findall((ROOT / "bench/loop.sp").read_text()):
        found[name] = {"tt_025C_1v80": float(tt), "ss_n40C_1v71": float(ss), "ff_125C_1v89": float(ff)}
    return found


def cosim_delay():
    found = re.findall(r"^\.model logic_model d_cosim delay=(\d+)p", (ROOT / "bench/loop.sp").read_text(), re.M)
    assert len(found) == 1
    return int(found[0]) / 1000


def test_every_group_has_its_buffer_model():
    assert sorted(deck()) == sorted(GROUPS)


def test_buffer_delays_follow_the_timing_table():
    rows, models, step = table(), deck(), cosim_delay()
    for corner in CORNERS:
        for group in GROUPS:
            assert round(models[group][corner] + step, 3) == rows[corner][group], (group, corner)


def test_cosim_delay_exceeds_the_largest_step():
    step = re.findall(r"^\.tran \S+ \S+ \S+ (\d+)p", (ROOT / "bench/loop.sp").read_text(), re.M)
    assert len(step) == 1
    assert cosim_delay() * 1000 > int(step[0])
