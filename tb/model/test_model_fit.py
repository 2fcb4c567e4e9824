import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import model_fit  # noqa: E402


# Deck outputs of a made-up corner, in seconds, with every value distinct.
FINE = {
    "sel_l_0": 96e-12, "sel_h_7": 621e-12, "mix_l_0": 101e-12, "mix_h_7": 171e-12,
    "comb_set": 80e-12, "comb_clr": 100e-12, "drv_rise": 240e-12, "drv_fall": 260e-12,
    "in_rise": 100e-12, "in_fall": 130e-12, "div": 235e-12, "gate": 48e-12,
}
RING = {
    "step": 70e-12, "t_first": 118e-12, "pick_delay": 200e-12, "pick_live_delay": 212e-12,
    "pick_reset": 150e-12, "posclk_delay": 1100e-12, "strobe_delay": 600e-12,
}
SUPPLY = {"period": 420e-12, "period_up": 420e-12 / 1.02 ** 1.5}
SETTLED = {"bias_drift_n": 0.3e-3, "bias_drift_p": 0.2e-3}
# L replica 15 ps slow, H replica 10 ps fast, REPL2 5 ps slower than REPL1 in each half; TDC bit 2
# of L 4 ps high and bit 5 6 ps low, H the other way round, so the worst must be picked by
# magnitude in both orders. The first SAR unit is 3 ps high in L and 2 ps low in H.
REPLICA = {
    "close_l": 120e-12, "main_l": 800e-12, "repl_l": 935e-12, "repl2_l": 940e-12, "sar_l_4": 43e-12,
    "close_h": 140e-12, "main_h": 850e-12, "repl_h": 980e-12, "repl2_h": 985e-12, "sar_h_4": 38e-12,
}
REPLICA.update({f"tdc_l_{bit}": ((bit + 1) * 75 + {2: 4, 5: -6}.get(bit, 0)) * 1e-12 for bit in range(8)})
REPLICA.update({f"tdc_h_{bit}": ((bit + 1) * 75 + {2: 6, 5: -4}.get(bit, 0)) * 1e-12 for bit in range(8)})


def fake(monkeypatch, fine=FINE, ring=RING, supply=SUPPLY, replica=REPLICA, settled=SETTLED):
    halves = {half: {name: value for name, value in replica.items() if name.split("_")[1] == half}
              for half in ("l", "h")}
    decks = {"fine": fine, "ring": ring, "supply": supply, "replica_l": halves["l"], "replica_h": halves["h"]}
    decks = {name: {**settled, **found} for name, found in decks.items()}
    monkeypatch.setattr(model_fit, "simulate", lambda name, text, workdir: dict(decks[name]))


def test_figures_reads_name_value_lines():
    text = "noise\nstep = 6.9E-11\nbad = abc\nnan_value = nan\n  t_first =  1.2e-10  \n"
    assert model_fit.figures(text) == {"step": 6.9e-11, "t_first": 1.2e-10}


def test_fit_gives_known_values(monkeypatch, tmp_path):
    fake(monkeypatch)
    values, errors = model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)
    assert values["sel_min_ps"] == pytest.approx(96.0)
    assert values["sel_step_ps"] == pytest.approx(75.0)
    assert values["mix_min_ps"] == pytest.approx(101.0)
    assert values["mix_step_ps"] == pytest.approx(10.0)
    assert values["t_comb_set_ps"] == pytest.approx(80.0)
    assert values["t_comb_clear_ps"] == pytest.approx(100.0)
    assert values["t_drv_rise_ps"] == pytest.approx(240.0)
    assert values["t_drv_fall_ps"] == pytest.approx(260.0)
    assert values["t_in_ps"] == pytest.approx(100.0)
    assert values["t_in_skew_ps"] == pytest.approx(30.0)
    assert values["s_ps"] == pytest.approx(70.0)
    assert values["t_pick_ps"] == pytest.approx(200.0)
    assert values["t_posclk_ps"] == pytest.approx(1100.0)
    assert values["t_capture_ps"] == pytest.approx(550.0)
    assert values["supply_sensitivity"] == pytest.approx(1.5)
    assert values["repl1_offset_l_ps"] == pytest.approx(15.0)
    assert values["repl2_offset_l_ps"] == pytest.approx(20.0)
    assert values["repl1_offset_h_ps"] == pytest.approx(-10.0)
    assert values["repl2_offset_h_ps"] == pytest.approx(-5.0)
    assert values["tdc_threshold_2_l_ps"] == pytest.approx(229.0)
    assert errors["repl_offset_l_ps"] == pytest.approx(15.0)
    assert errors["repl_offset_h_ps"] == pytest.approx(-10.0)
    assert errors["tdc_threshold_error_l_ps"] == pytest.approx(-6.0)
    assert errors["tdc_threshold_error_h_ps"] == pytest.approx(6.0)
    assert values["sar_threshold_4_l_ps"] == pytest.approx(43.0)
    assert errors["sar_threshold_error_4_l_ps"] == pytest.approx(3.0)
    assert errors["sar_threshold_error_4_h_ps"] == pytest.approx(-2.0)
    assert errors["ring_pick_skew_ps"] == pytest.approx(12.0)


def test_skew_keeps_its_sign(monkeypatch, tmp_path):
    fake(monkeypatch, fine=dict(FINE, in_rise=130e-12, in_fall=100e-12))
    values, _ = model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)
    assert values["t_in_skew_ps"] == pytest.approx(-30.0)
    assert values["t_in_ps"] == pytest.approx(130.0)


def test_slower_at_higher_supply_gives_negative_sensitivity(monkeypatch, tmp_path):
    fake(monkeypatch, supply={"period": 420e-12, "period_up": 430e-12})
    values, _ = model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)
    assert values["supply_sensitivity"] == pytest.approx(-math.log(430 / 420) / math.log(1.02))


@pytest.mark.parametrize("deck, name", [("fine", "sel_h_7"), ("ring", "pick_delay"), ("supply", "period_up"),
                                        ("replica", "repl_h"), ("replica", "repl2_l"), ("replica", "sar_h_4"),
                                        ("replica", "tdc_l_7"), ("ring", "pick_live_delay")])
def test_missing_figure_fails(monkeypatch, tmp_path, deck, name):
    outputs = {"fine": dict(FINE), "ring": dict(RING), "supply": dict(SUPPLY), "replica": dict(REPLICA)}
    del outputs[deck][name]
    fake(monkeypatch, **outputs)
    with pytest.raises(model_fit.FitError, match=name):
        model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)


def test_unsettled_bias_fails(monkeypatch, tmp_path):
    fake(monkeypatch, settled={"bias_drift_n": 0.3e-3, "bias_drift_p": 6e-3})
    with pytest.raises(model_fit.FitError, match="BIAS drifts 6.0 mV"):
        model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)


def test_missing_bias_check_fails(monkeypatch, tmp_path):
    fake(monkeypatch, settled={"bias_drift_n": 0.3e-3})
    with pytest.raises(model_fit.FitError, match="bias_drift_p"):
        model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)


def test_negative_delay_fails(monkeypatch, tmp_path):
    fake(monkeypatch, ring=dict(RING, pick_delay=-50e-12))
    with pytest.raises(model_fit.FitError, match="t_pick_ps"):
        model_fit.fit(Path("h"), Path("n"), 1.8, tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(model_fit.FitError, match="deck failed"):
        model_fit.fit(tmp_path / "no_header.spice", tmp_path / "no_cells.spice", 1.8, tmp_path)


# LOCK COUNT FROM THE EDGE FILE
sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock_count  # noqa: E402


def edge_file(tmp_path, lock_at=17000.0, late_ps=10.0, late_edge=None, window=True, extra=""):
    """200 MHz reference from 0 to 100 ns in ps, output late_ps behind it, enable at 2.3 ns."""
    lines = []
    for cycle in range(20):
        for rising, at in ((1, cycle * 5000.0), (0, cycle * 5000.0 + 2500.0)):
            lines.append(f"ckref {rising} {at:.4f}")
            shift = 60.0 if late_edge is not None and abs(at - late_edge) < 1 else late_ps
            lines.append(f"ckdll {rising} {at + shift:.4f}")
    lines.append(f"lock 1 {lock_at:.4f}")
    if window:
        lines.append("window 2300.0000 16")
    path = tmp_path / "run.edges"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_lock_count_gives_the_cycle_that_holds_lock(tmp_path):
    # Cycles end at 5, 10, 15 and 20 ns, so lock at 17 ns is in cycle 4 and at 15 ns in cycle 3.
    assert lock_count.lock_cycles(edge_file(tmp_path)) == 4
    assert lock_count.lock_cycles(edge_file(tmp_path, lock_at=15000.0)) == 3


def test_lock_count_needs_aligned_edges_after_lock(tmp_path):
    assert lock_count.lock_cycles(edge_file(tmp_path, late_ps=39.0)) == 4
    assert lock_count.lock_cycles(edge_file(tmp_path, late_ps=41.0)) == 17
    assert lock_count.lock_cycles(edge_file(tmp_path, late_edge=42500.0)) == 17
    assert lock_count.lock_cycles(edge_file(tmp_path, late_edge=12500.0)) == 4


@pytest.mark.parametrize("extra", ["ckdll 1 abc\n", "ckdll 2 100.0\n", "clock 1 100.0\n", "window 1.0 2\n"])
def test_lock_count_rejects_garbled_files(tmp_path, extra):
    with pytest.raises(lock_count.EdgeFileError):
        lock_count.lock_cycles(edge_file(tmp_path, extra=extra))


def test_lock_count_needs_a_window_and_a_file(tmp_path):
    with pytest.raises(lock_count.EdgeFileError, match="no lock window"):
        lock_count.lock_cycles(edge_file(tmp_path, window=False))
    with pytest.raises(lock_count.EdgeFileError, match="unreadable"):
        lock_count.lock_cycles(tmp_path / "missing.edges")
